# First ladder was too slow for the lane transient

The first ladder had 50 slices with five skin and three dielectric branches on every conductor, 4850 equations in all. A 100 ns transient at 2 ps steps took 232 s of CPU and 1.9 GB when every node was saved, and 100 to 180 s with only the ports saved, close to half of what the transistor lane itself costs.

Fewer slices (40) and fewer branches (three and two), fitted as described in `channel-ladder-excess-loss.md`, bring the channel to 2690 equations. A 100 ns transient of the channel alone now takes 37 s with KLU and 59 s with the Sparse solver. A lane bench should save only the nodes it reads.
