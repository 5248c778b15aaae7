# The model put the edge clocks 4 to 8 ps late

The model took each slice's phase from `benches/pi.sp`, which loads its clock buffer with a lumped 125 fF. In `rx_top` the edge clocks (ck90b, ck270b) drive one slicer and the data clocks three, besides the divider's input inverter and 50 fF of wire, so the edge buffers fire earlier than the bench says. In the sign-off run of ba2b5b5 the lane's edge clocks came 4.4 to 7.9 ps before the model's instants and the data clocks within 1.9 ps (schematic). The logic trained on the model then centred edges that the transistors took early.

We added `benches/clock_load.sp`. It runs three slices at one code, and each slice's buffer drives one load: the lumped one, the data clock's or the edge clock's. The differences of their edges go into the model as one shift per slice (`Parameters::clock_load`), and the reader refuses a shift that moves by more than 1 ps between codes 0 and 8. In the sign-off run of 460af3e the lane's four clocks landed within -0.2 to +1.1 ps of the model's instants at every corner.
