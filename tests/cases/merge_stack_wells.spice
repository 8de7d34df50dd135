* wells of the stack in merge_stack.spice, written by hand in the form of the layout script's wells cell
* Areas in um2, perimeters in um.

.subckt wells_hp body_m2a dnw_m2a body_m2b dnw_m2b vss

* M2A
DPW1 body_m2a dnw_m2a jalousie_pw2dn area=435.1 pj=116.3
DDN1 vss dnw_m2a jalousie_ps2dn area=737.3 pj=135.5

* M2B
DPW2 body_m2b dnw_m2b jalousie_pw2dn area=435.1 pj=116.3
DDN2 vss dnw_m2b jalousie_ps2dn area=737.3 pj=135.5
.ends wells_hp
