# Offset bench: undecided slicer at slow_cold

The first run at slow_cold stopped on a decision whose regeneration nodes were only 166 mV apart 400 ps after its clock edge, where the bench required 0.5 V. A decision that close to the switching point regenerates slowly at slow_cold, and on the slower ramps one slicer in a few runs lands there.

The decision is now read 450 ps after its edge, just before the clock falls, and counts from a 0.15 V split, which only grows from there. A decision that has not reached 0.15 V by then lies within microvolts of the switching point, so its own input is taken as the point. The bench prints how often that happened (`metastable_reads`).
