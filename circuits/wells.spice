* jalousie wells: p-well and deep n-well junctions of the four arms

* Magic extracts these junctions as linear capacitance only, so the diodes
* stand here, with the schematic and with the extracted core alike. They take
* the kit's pw2dn and ps2dn cards from build/models/well_diodes.spice, which
* scripts/well_diodes.py writes with the series resistance in ngspice's units.
* Well estimates per arm: the finger row (nf x 0.46 um + 0.5 um by 5 um)
* with 1.5 um to the p-well edge for the tap ring, and 2.5 um more to the
* deep n-well edge for the n-well ring. Areas in um2, perimeters in um.

.subckt wells body_m1 dnw_m1 body_m2 dnw_m2 body_m3 dnw_m3 body_m4 dnw_m4 vss

* M1, 80 fingers
DPW1 body_m1 dnw_m1 jalousie_pw2dn area=322.4 pj=96.6
DDN1 vss dnw_m1 jalousie_ps2dn area=588.9 pj=116.6

* M2, 50 fingers
DPW2 body_m2 dnw_m2 jalousie_pw2dn area=212.0 pj=69.0
DDN2 vss dnw_m2 jalousie_ps2dn area=409.5 pj=89.0

* M3, 60 fingers
DPW3 body_m3 dnw_m3 jalousie_pw2dn area=248.8 pj=78.2
DDN3 vss dnw_m3 jalousie_ps2dn area=469.3 pj=98.2

* M4, 60 fingers
DPW4 body_m4 dnw_m4 jalousie_pw2dn area=248.8 pj=78.2
DDN4 vss dnw_m4 jalousie_ps2dn area=469.3 pj=98.2
.ends wells
