* salquad_core: ota and current-follower biquad with its output stage
.subckt salquad_core vdd vss inp inn out vcm ib ibq ibo f0_0 f0_1 f0_2 f0_3 f0_4 pd vcasp vcasn vcaso
+ en_a8 en_lp8 en_bp8 en_bp16 en_hp8

* tail banks, each drawn beside its own pair
XD vdd vss ib ibq ibo f0_0 f0_1 f0_2 f0_3 f0_4 pd t1 t2 t3 ta to cfb salquad_dac

* input ota, ii into x
XA vdd vss inp inn ta x out en_a8 vcasp vcasn salquad_ota_in

* ota1 integrates n1 onto c2, its x8 copies are never used and park on vcm
X1 vdd vss n1 vcm t1 n2 vcm vss vss vcasp vcasn salquad_ota

* ota2, low-pass current into x
X2 vdd vss n2 vcm t2 x out en_lp8 vss vcasp vcasn salquad_ota

* ota3, band-pass current into x, sets q
X3 vdd vss n1 vcm t3 x out en_bp8 en_bp16 vcasp vcasn salquad_ota

* current follower, high-pass current from x onto c1
XF vdd vss x n1 out en_hp8 cfb vcasp vcasn salquad_cf

* output resistor
XO vdd vss vcm out to vcasp vcaso salquad_ota_out

* integrating capacitors, 6 pf each, over a series resistor whose zero cancels the
* lag that the follower and the ota mirrors keep at f0; it scales with the f0 code
XC1 n1 c1 cap_cmim w=63.2u l=63.2u
XZ1 c1 vss vdd f0_0 f0_1 f0_2 f0_3 f0_4 salquad_zero
XC2 n2 c2 cap_cmim w=63.2u l=63.2u
XZ2 c2 vss vdd f0_0 f0_1 f0_2 f0_3 f0_4 salquad_zero

.ends salquad_core
