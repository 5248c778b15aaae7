# Offset bench: read-out of a wide decision pair

The switching point is read from the regeneration nodes of two decisions either side of it, at the first instant where the larger difference reaches 50 mV. On a 16 mV/ns ramp one sample failed: early in the evaluation both differences still carried the same sign from the common-mode transient, and by the time the smaller one had changed sign the larger one was saturated. The read-out now waits for opposite signs up to 200 mV, and a slicer whose pair still fails gets a ramp of its own across the pair at a quarter of the rate.

A second sample stopped on decisions that were not monotonic in the input. The first decision of each ramp starts from the operating point, where no slicer carries the residue of an earlier decision, and it fell on the other side of a slicer that switched 0.07 mV away. Decisions made before the ramp starts are now dropped.

The slower ramp itself then missed its target by 3 mV. It was placed from the operating point, while the input of each decision was read at the clock edge, where the kick of the slicers that fire together scales the differential by a few percent. The input is now the eye-node differential averaged over the clock period about the decision, which agrees with the operating point.

On the slow ramps the same failure came from the other side: a decision 0.01 mV from the switching point leaves its trace near zero until the other trace saturates. Such a decision lies within the common-mode transient's share of the switching point, so its own input is now taken.
