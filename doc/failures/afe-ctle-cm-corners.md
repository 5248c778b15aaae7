# A tail current copied from iref cannot hold the output common mode

The first cut mirrored both CTLE tails from nbias, that is from the fixed 20 µA bench reference. The load drop is then the tail current times a res_high_po, and the res_high_po spreads from 0.84 (fast, -40 °C) to 1.20 (slow, 125 °C) of its typical value. With 0.51 V of drop at typical, the eye-node common mode would be 1.71 - 1.20 × 0.51 = 1.10 V at slow and 1.89 - 0.84 × 0.51 = 1.46 V at fast. No typical drop puts both inside 1.15 to 1.4 V: slow needs a drop under 0.46 V and fast one over 0.59 V.

We replaced the copy of nbias with a reference inside the CTLE that carries (vdd - vgs)/rg through a res_high_po, mirrored 1:16 into each tail. The drop is then a resistor ratio times (vdd - vgs), and the common mode measured 1.235 V (slow), 1.266 V (slow_cold), 1.296 V (typical) and 1.353 V (fast). nbias still switches the CTLE: a small detector turns the reference off when ctle_bias pulls nbias to vss, so pd works as before. The DAC keeps its copy of iref.
