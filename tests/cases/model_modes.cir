Salquad model: ideal parameters in every mode
.model ideal salquad gma=37.7u gm1=37.7u gm2=37.7u gm3=37.7u gmo=301.6u
+ vla=1 vl1=1 vl2=1 vl3=1 vlo=1
+ roa=1e15 ro1=1e15 ro2=1e15 ro3=1e15 rzf=1e15 rif=1
+ cia=0 ci1=0 ci2=0 ci3=0 coa=0 co1=0 co2=0 co3=0 cif=0 czf=0 coo=0 cox=0
+ cc1=6p cc2=6p rs1=1m rs2=1m
vcm vcm 0 dc 0.6
vp inp vcm dc 0 ac 0.5
vn inn vcm dc 0 ac -0.5
N1 inp inn out vcm ideal mode=1

.control
pre_osdi model.osdi
foreach mode 0 1 2 3 4 5
  alter n1 mode = $mode
  ac lin 3 0.5meg 1.5meg
  let gain = v(out) - v(vcm)
  write mode_$mode gain
end
.endc
.end
