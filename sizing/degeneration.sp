* one capacitively degenerated gain stage against the same stage with its sources tied
{{header}}
{{netlist}}

Vdd vdd 0 {vdd}
Vbn vbn 0 {{vbn}}
Vcasn vcasn 0 {{vcasn}}
Vcm cm 0 {{cm}}
Vinp inp cm dc 0 ac 0.5
Vinn inn cm dc 0 ac 0.5 180

* transconductance: each drain is AC-shorted into an ammeter through 1 F,
* which passes no DC, so the drains keep the operating point of their loads
Xdeg inp inn dp dn vdd 0 vbn vcasn {{stage}}
Cdp dp dpa 1
Vdp dpa 0 0
Cdn dn dna 1
Vdn dna 0 0
Xtied inp inn tp tn vdd 0 vbn vcasn {{stage}}_tied
Ctp tp tpa 1
Vtp tpa 0 0
Ctn tn tna 1
Vtn tna 0 0

* source node without R_S and C_S: gates and drains at AC ground, 1 A into S1
Xbare cm cm bp bn vdd 0 vbn vcasn bs {{stage}}_bare
Cbp bp 0 1
Cbn bn 0 1
Ibare 0 bs dc 0 ac 1

* voltage gain, each loaded by the next stage of the table
Xflat inp inn fp fn vdd 0 vbn vcasn {{stage}}_tied
Xflatnext fp fn fnp fnn vdd 0 vbn vcasn {{next}}
Xmatch inp inn mp mn vdd 0 vbn vcasn {{stage}}_matched
Xmatchnext mp mn mnp mnn vdd 0 vbn vcasn {{next}}

* R_S and C_S on their own, R_S at the stage's source voltage
Xrs rsa rsb 0 degeneration_rs
Vrsa rsa 0 {{source}}
Vrsb rsb 0 {{source_probe}}
Xcs csa 0 degeneration_cs
Vcs csa 0 dc 0 ac 1

.control
op
let gm = @m.xdeg.xa1.msky130_fd_pr__nfet_01v8[gm] * {{fingers}}
let gmbs = @m.xdeg.xa1.msky130_fd_pr__nfet_01v8[gmbs] * {{fingers}}
let gds = @m.xdeg.xa1.msky130_fd_pr__nfet_01v8[gds] * {{fingers}}
let id = @m.xdeg.xa1.msky130_fd_pr__nfet_01v8[id] * {{fingers}}
let rs = ({{source_probe}} - {{source}}) / i(vrsa)
let vs = v(xdeg.s1)
let rd = (v(vdd) - v(dn)) / id
let factor = 1 + (gm + gmbs + gds) * rs / 2
echo "gm = $&gm"
echo "gmbs = $&gmbs"
echo "gds = $&gds"
echo "id = $&id"
echo "rs = $&rs"
echo "vs = $&vs"
echo "rd = $&rd"
* kept as text, since the AC plot does not see the operating-point vectors
set rs_value = $&rs
set rd_value = $&rd
set gds_value = $&gds
set factor_value = $&factor

ac dec {{points}} {{start}} {{stop}}
let cs = imag(i(vcs)) / (-2 * pi * frequency)
meas ac cs_f find cs at={{start}}
let gdeg = mag(i(vdp) - i(vdn))
let gtied = mag(i(vtp) - i(vtn))
let ratio = gtied / gdeg
meas ac gm_low find gdeg at={{start}}
meas ac gm_tied find gtied at={{start}}
meas ac d_low find ratio at={{start}}
let mid = sqrt(d_low)
meas ac f_mid when ratio=mid fall=1
let source_c = imag(1 / v(bs)) / (2 * pi * frequency)
let source_g = real(1 / v(bs))
meas ac cp find source_c at={{probe_frequency}}
meas ac gp find source_g at={{probe_frequency}}

* Bandwidth with the sources tied, then with the zero on the drain pole.
* The drain pole of the degenerated stage is slower than that of the tied
* one by its higher output resistance, and C_S shares the source node with
* the parasitic capacitance of each side, C_p / 2 between the sources.
let flat = mag(v(fp) - v(fn))
meas ac a_flat find flat at={{start}}
let corner = a_flat / sqrt(2)
meas ac bw_flat when flat=corner fall=1
let tau = (1 + $gds_value * $rd_value) / (1 + $gds_value * $rd_value / $factor_value) / (2 * pi * bw_flat)
let cmatch = tau / $rs_value - cp / 2
echo "cmatch = $&cmatch"
alter c.xmatch.cmatch = $&cmatch
ac dec {{points}} {{start}} {{stop}}
let matched = mag(v(mp) - v(mn))
meas ac a_match find matched at={{start}}
let corner = a_match / sqrt(2)
meas ac bw_match when matched=corner fall=1
meas ac peak_match max matched from={{start}} to={{stop}}
.endc
.end
