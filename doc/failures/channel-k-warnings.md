# ngspice warned about every slice's inductors

With mutual inductance only between neighbouring conductors, ngspice 45 printed "has an incomplete set of K couplings" for every set of six coupled inductors, about 200 lines per run, into every bench log that includes the channel.

Each slice, via and connector now lists the non-adjacent pairs as couplings of exactly 0. The circuit is the same and the transient takes no longer, and no bench needs `option indverbosity` to stay quiet.
