# Lumped ladder overstates the loss near 4 GHz

With 50 uniform slices and skin and dielectric networks fitted to the physical R(f) and G(f), the ladder lost 1.9 dB more than the distributed line at 4 GHz, and 30 slices lost 6 dB more. A lumped section slows down as the frequency approaches its cutoff, and the attenuation per unit length grows by the same factor. Putting the loss networks on every second slice only made it worse.

The skin (three branches) and dielectric (two branches) networks of the 40-slice ladder are now fitted with the ladder's own insertion loss as the goal, while R(f) and G(f) are held within about 10% of the physical curves up to 2 GHz. One pair of the ladder then stays within 0.4 dB of the distributed line up to 3 GHz and within 0.9 dB at 4 GHz. The group delay still runs 100 ps long at 3 GHz.
