# Skin network with a runaway internal inductance

The first skin network was fitted to R + jX = (1 + j)·K·√f down to 10 MHz. Its branches then held 1.4 µH/m of internal inductance at low frequency, four times the line's external inductance, which doubled the line impedance near 10 MHz. The (1 + j)√f law only holds once the skin depth is well below the conductor thickness.

The network is now fitted to a conductor of finite thickness (u·coth u with u = (1 + j)·√(f/f0)), which tends to the DC resistance and a finite internal inductance below f0 and to √f above it.
