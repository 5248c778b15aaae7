* Package for the lane's supply: two bond wires in parallel a supply, and the pad capacitance
.subckt package vdd_board vss_board vdd_chip vss_chip

* vdd, two bond wires of 1 nH and 0.1 ohm each
lwire_vdd_a vdd_board vdd_wire_a 1n
rwire_vdd_a vdd_wire_a vdd_chip 0.1
lwire_vdd_b vdd_board vdd_wire_b 1n
rwire_vdd_b vdd_wire_b vdd_chip 0.1

* vss, the same pair
lwire_vss_a vss_board vss_wire_a 1n
rwire_vss_a vss_wire_a vss_chip 0.1
lwire_vss_b vss_board vss_wire_b 1n
rwire_vss_b vss_wire_b vss_chip 0.1

* pads, 1 pF each to the board reference as in an IBIS package model
cpad_vdd vdd_chip vss_board 1p
cpad_vss vss_chip vss_board 1p
.ends package
