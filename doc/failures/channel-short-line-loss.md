# A short FR4 stripline does not reach 10 dB at 1 GHz

The first sizing took 20 cm of an ordinary 75 µm FR4 stripline (tan δ 0.02, rough half-ounce copper, about 106 Ω/m at 1 GHz). That line loses about 0.13 dB/cm at 1 GHz, so 20 cm gives under 3 dB, and the specified 10 dB would need about 70 cm. A 70 cm ladder needs three and a half times the slices, and the lane transient cannot afford them.

We kept 20 cm of delay and raised the conductor resistance about fourfold (54 Ω/m at DC, 521 Ω/m at 1 GHz), as for a much narrower trace. The dielectric stays at tan δ 0.02. The shapes in frequency are those of a real line, but the line is not a drawing of any particular stack-up, and its low-frequency impedance and delay rise more than a wide trace's would.
