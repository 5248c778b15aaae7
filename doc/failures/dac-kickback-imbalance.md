# Unequal switch trees turned kickback into a threshold error

With 1 µm gates in the vtp tree and 4 µm gates in the vtn tree, the kickback bench at typical showed vtp - vtn about 6 mV below its static value from 5 to 40 ns after the clocks started, decaying with a time constant of some 100 ns.

When the clocks start, every slicer input changes its gate charge at once, which pulls vtp and vtn down together by 10 to 20 mV. The two outputs then recover through different source impedances (by our estimate about 35 kΩ of tree on vtp against 12 kΩ on vtn), so the common-mode step became a differential one.

We made the vtp tree as wide as the vtn tree. The same bench now shows a first-edge peak of 3.7 mV and a mean shift of 0.8 mV at typical. The rest of the start-up transient, up to 2.7 mV at slow_cold, comes from the slow recovery through the trees and fades within about 120 ns.
