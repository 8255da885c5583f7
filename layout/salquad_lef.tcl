# LEF abstract of the analog top from its GDS
gds read build/gds/salquad.gds
load salquad
select top cell
port makeall
file mkdir build/lef
lef write build/lef/salquad.lef -hide
quit -noprompt
