# The first draw's wiring moved the CTLE's roll-off

The first draw of the CTLE passed DRC and LVS, but its extraction put 69 fF of wiring on each eye node, 19 fF of it between ep and en. The gates gained 30 fF each, 11 fF of it between gp and gn, and the sources 95 to 105 fF, 36 fF of it between sa and sb. On `benches/ctle_gain.sp`'s deck the extracted CTLE lost 1.6 dB at 2 GHz and 3 dB at 4 GHz against its schematic at fast, and 0.5 to 1.4 dB at typical and slow. The front end's roll-off above Nyquist was set for the eye at the worst aggressor alignment, and the fast eye had the least room.

Three things in the draw caused most of it. The cascode and dummy-pair rows carried their eye-node buses side by side in the middle of the row. The two eye-node lines under the loads ran 0.5 µm apart for 57 µm, out to output plates that stood 8 µm beyond the load ring. The signal pair's two gate buses above the row were 0.2 µm apart.

We moved each row's eye-node buses to its outer edges, so that ep and en no longer face each other, spread the lines under the loads to 0.9 µm and brought the output plates in over the edge of the load ring, which shortened the lines to 47 µm. The gate buses moved to 0.4 µm apart. The eye nodes fell to 64.7 fF, 12.6 fF of it between them (3701b24). What coupling was left sits across the same pairs of nodes as the output-pole plates, the gate-pole plates and CS, so we shrank those three in the schematic and the layout together (5 to 4.2 µm, 3 to 2.4 µm and 17.3 to 16.8 µm). They were set again on the extraction of the redrawn core, to 3.7, 2.3 and 15.8 µm, so as to take up the wiring to ground too (front-end note, section Layout). A further 0.5 dB of DC gain at fast came from the drawn 5 µm fingers, which fall in another width bin of the kit's models, and not from the wiring (`afe-layout-finger-bin.md`). The redraw with 10 µm fingers (eab4910) has taller rows and longer trunks, and its eye nodes carry 78.9 fF, 13.2 fF of it between them. The table in the front-end note, section Layout, gives the gain of the schematic and the extraction at the four corners.
