* jalousie top level: the macro of core and gate driver, wells and the two tank inductors

.include jalousie_macro.spice
.include core_wiring.spice
.include wells.spice
.include tanks.spice

.subckt jalousie tx ant rx en_tx en_rx vdd vss

* Magic extracts no resistance, so core_wiring puts the drawn resistance of
* each RF path in series with the core's pins.
* Every deep n-well pin of the core is tied to VDD here.
XMACRO tx_pin ant_pin rx_pin tx_return_pin rx_return_pin en_tx en_rx
+ body_m1 vdd body_m2 vdd body_m3 vdd body_m4 vdd vdd vss jalousie_macro
XWIRING tx tx_pin ant ant_pin rx rx_pin tx_return_pin rx_return_pin vss core_wiring
XWELLS body_m1 vdd body_m2 vdd body_m3 vdd body_m4 vdd vss wells

* The extracted core adds about 90 fF of wiring to the TX and RX nodes, and
* each off body loads its shunt arm through its p-well junction, so the tanks
* sit at 12 nH: at tt the TX loss is within 0.001 dB of its best and the RX
* loss within 0.001 dB of its own, and the antenna match is 1.8 to 2.4 dB
* better than at 15 nH.
XTANKS tx rx vss tanks l1=12n l2=12n
.ends jalousie
