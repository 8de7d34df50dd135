* jalousie wells: p-well and deep n-well junctions of the four arms

* Magic extracts these junctions as linear capacitance only, so the kit's
* diodes stand here, with the schematic and with the extracted core alike.
* Well estimates per arm: the finger row (nf x 0.46 um + 0.5 um by 5 um)
* with 1.5 um to the p-well edge for the tap ring, and 2.5 um more to the
* deep n-well edge for the n-well ring. Areas in um2, perimeters in um.

.subckt wells body_m1 dnw_m1 body_m2 dnw_m2 body_m3 dnw_m3 body_m4 dnw_m4 vss

* M1, 80 fingers
XPW1 body_m1 dnw_m1 sky130_fd_pr__model__parasitic__diode_pw2dn area=322.4 perim=96.6
XDN1 vss dnw_m1 sky130_fd_pr__model__parasitic__diode_ps2dn area=588.9 perim=116.6

* M2, 50 fingers
XPW2 body_m2 dnw_m2 sky130_fd_pr__model__parasitic__diode_pw2dn area=212.0 perim=69.0
XDN2 vss dnw_m2 sky130_fd_pr__model__parasitic__diode_ps2dn area=409.5 perim=89.0

* M3, 60 fingers
XPW3 body_m3 dnw_m3 sky130_fd_pr__model__parasitic__diode_pw2dn area=248.8 perim=78.2
XDN3 vss dnw_m3 sky130_fd_pr__model__parasitic__diode_ps2dn area=469.3 perim=98.2

* M4, 60 fingers
XPW4 body_m4 dnw_m4 sky130_fd_pr__model__parasitic__diode_pw2dn area=248.8 perim=78.2
XDN4 vss dnw_m4 sky130_fd_pr__model__parasitic__diode_ps2dn area=469.3 perim=98.2
.ends wells
