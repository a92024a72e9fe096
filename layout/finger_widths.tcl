# Stand-in until sizing/finger_table.tcl writes the swept table
set hc::finger_widths {nfet_01v8 {2.0}}
