* jalousie wells, written by layout/jalousie_core.py from the drawn wells. Do not edit.
* The kit's p-well to deep n-well and deep n-well to substrate junctions of each arm.
* The benches' netlist of the core takes their area junction out of Magic's capacitors on the same pairs.
* Areas in um2, perimeters in um.

.subckt wells body_m1 dnw_m1 body_m2 dnw_m2 body_m3 dnw_m3 body_m4 dnw_m4 vss

* M1, 80 fingers
DPW1 body_m1 dnw_m1 jalousie_pw2dn area=353.9 pj=97.9
DDN1 vss dnw_m1 jalousie_ps2dn area=611.9 pj=117.1

* M2, 50 fingers
DPW2 body_m2 dnw_m2 jalousie_pw2dn area=232.2 pj=70.3
DDN2 vss dnw_m2 jalousie_ps2dn area=424.0 pj=89.5

* M3, 60 fingers
DPW3 body_m3 dnw_m3 jalousie_pw2dn area=272.8 pj=79.5
DDN3 vss dnw_m3 jalousie_ps2dn area=486.6 pj=98.7

* M4, 60 fingers
DPW4 body_m4 dnw_m4 jalousie_pw2dn area=272.8 pj=79.5
DDN4 vss dnw_m4 jalousie_ps2dn area=486.6 pj=98.7
.ends wells
