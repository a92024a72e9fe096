# Primitive sizes built and signed off. Each cell names its generator and
# the parameters passed after -- on the generator's command line.

DIFF_PAIRS := diff_pair_w2_f4 diff_pair_w2_f8_split diff_pair_w2_f16

GEN_diff_pair_w2_f4 := diff_pair
PARAMS_diff_pair_w2_f4 := w 2 l 0.15 fingers 4 dummies 1 source shared

GEN_diff_pair_w2_f8_split := diff_pair
PARAMS_diff_pair_w2_f8_split := w 2 l 0.15 fingers 8 dummies 1 source split

GEN_diff_pair_w2_f16 := diff_pair
PARAMS_diff_pair_w2_f16 := w 2 l 0.15 fingers 16 dummies 2 source shared

RES_ARRAYS :=

PRIMITIVES := $(DIFF_PAIRS) $(RES_ARRAYS)
