* The cells of bench ac
* salquad_core, extracted by Magic
.subckt salquad_core vdd vss
.ends salquad_core
