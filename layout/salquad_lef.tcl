# LEF abstract of the analog top from its GDS
gds read build/gds/salquad.gds
load salquad
select top cell
port makeall

# direction and use of each pin
port vdd class inout
port vdd use power
port vss class inout
port vss use ground
foreach pin {f0_0 f0_1 f0_2 f0_3 f0_4 q_0 q_1 q_2 en_a8 en_lp8 en_bp8 en_bp16 en_hp8 pd} {
    port $pin class input
    port $pin use signal
}
foreach pin {inp inn} {
    port $pin class input
    port $pin use analog
}
foreach pin {out vcm} {
    port $pin class output
    port $pin use analog
}

file mkdir build/lef
lef write build/lef/salquad.lef -hide
quit -noprompt
