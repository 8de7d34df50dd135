* wells of the small core in merge_core.spice, written by hand in the form of the layout script's wells cell
* Areas in um2, perimeters in um.

.subckt wells body_m1 dnw_m1 body_m2 dnw_m2 vss

* M1
DPW1 body_m1 dnw_m1 jalousie_pw2dn area=353.9 pj=97.9
DDN1 vss dnw_m1 jalousie_ps2dn area=611.9 pj=117.1

* M2
DPW2 body_m2 dnw_m2 jalousie_pw2dn area=232.2 pj=70.3
DDN2 vss dnw_m2 jalousie_ps2dn area=424.0 pj=89.5
.ends wells
