# Tap strips reached vss only through the substrate

The first full draw of the afe matched its schematic in netgen's count of devices and nets, but signoff's LVS refused it. Three devices, one in the small nfet row, one in the bias's replica tail row and one in the tail block, reached the rest of vss only through the substrate.

Each block had its own tap strips, and the strips of a block were joined in metal1, but the blocks were not joined to each other. The vss label sat on the nfet row's lower strip, so the core, the tails, the bias row, the upper nfet strip, the divider's tap and the decap's bottom plates were each an island of metal that the extractor joined to vss through the p-substrate alone. A real chip would then carry the tails' 2.7 mA back to the pin through the substrate.

We tied every island in metal: the tail block to the bias row and the bias row to the nfet row with short metal1 straps, the two nfet strips together at the left end, and the divider and the decap to that strip through a metal3 riser outside the decap array. The riser first stood 1.1 µm from the decap's plates and broke the MIM spacing rule (capm.11 in Magic, capm.2b_a in the kit's KLayout deck), so it moved 1.5 µm further out. `signoff run signoff/afe.toml` then passed DRC and LVS.
