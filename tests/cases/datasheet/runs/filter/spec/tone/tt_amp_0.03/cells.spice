* The cells of bench tone
* salquad_core
.subckt salquad_core vdd vss
.ends salquad_core
