* jalousie core wiring, written by layout/jalousie_core.py from the drawn core. Do not edit.
* Resistance of each RF path from its pin to its arm. Magic extracts capacitance only.

.subckt core_wiring tx tx_pin ant ant_pin rx rx_pin tx_return_pin rx_return_pin vss
RTX tx tx_pin 0.1250
RANT ant ant_pin 0.2703
RRX rx rx_pin 0.1651
RTXRETURN tx_return_pin vss 0.1442
RRXRETURN rx_return_pin vss 0.1442
.ends core_wiring
