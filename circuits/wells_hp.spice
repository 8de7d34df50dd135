* jalousie_hp wells, written by layout/jalousie_core.py from the drawn wells. Do not edit.
* The kit's p-well to deep n-well and deep n-well to substrate junctions of each arm.
* The benches' netlist of the core takes their area junction out of Magic's capacitors on the same pairs.
* Areas in um2, perimeters in um.

.subckt wells_hp body_m1 dnw_m1 body_m2a dnw_m2a body_m2b dnw_m2b body_m2c dnw_m2c body_m2d dnw_m2d body_m3a dnw_m3a body_m3b dnw_m3b body_m3c dnw_m3c body_m3d dnw_m3d body_m4 dnw_m4 vss

* M1, 80 fingers
DPW1 body_m1 dnw_m1 jalousie_pw2dn area=353.9 pj=97.9
DDN1 vss dnw_m1 jalousie_ps2dn area=611.9 pj=117.1

* M2A, 100 fingers
DPW2 body_m2a dnw_m2a jalousie_pw2dn area=435.1 pj=116.3
DDN2 vss dnw_m2a jalousie_ps2dn area=737.3 pj=135.5

* M2B, 100 fingers
DPW3 body_m2b dnw_m2b jalousie_pw2dn area=435.1 pj=116.3
DDN3 vss dnw_m2b jalousie_ps2dn area=737.3 pj=135.5

* M2C, 100 fingers
DPW4 body_m2c dnw_m2c jalousie_pw2dn area=435.1 pj=116.3
DDN4 vss dnw_m2c jalousie_ps2dn area=737.3 pj=135.5

* M2D, 100 fingers
DPW5 body_m2d dnw_m2d jalousie_pw2dn area=435.1 pj=116.3
DDN5 vss dnw_m2d jalousie_ps2dn area=737.3 pj=135.5

* M3A, 120 fingers
DPW6 body_m3a dnw_m3a jalousie_pw2dn area=516.2 pj=134.7
DDN6 vss dnw_m3a jalousie_ps2dn area=862.6 pj=153.9

* M3B, 120 fingers
DPW7 body_m3b dnw_m3b jalousie_pw2dn area=516.2 pj=134.7
DDN7 vss dnw_m3b jalousie_ps2dn area=862.6 pj=153.9

* M3C, 120 fingers
DPW8 body_m3c dnw_m3c jalousie_pw2dn area=516.2 pj=134.7
DDN8 vss dnw_m3c jalousie_ps2dn area=862.6 pj=153.9

* M3D, 120 fingers
DPW9 body_m3d dnw_m3d jalousie_pw2dn area=516.2 pj=134.7
DDN9 vss dnw_m3d jalousie_ps2dn area=862.6 pj=153.9

* M4, 60 fingers
DPW10 body_m4 dnw_m4 jalousie_pw2dn area=272.8 pj=79.5
DDN10 vss dnw_m4 jalousie_ps2dn area=486.6 pj=98.7
.ends wells_hp
