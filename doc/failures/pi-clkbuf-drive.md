# Clock buffer too weak for 125 fF

The first clock buffer (output stage 6 um NMOS, 14 um PMOS) gave 118 ps rising and 91 ps falling edges into 125 fF, against a 50 ps target. The PMOS delivers less current per micron than assumed, and a 2.3:1 ratio left the rise much slower than the fall.

Fix: output stage 16 um and 50 um, pre-driver 6 um and 18 um (3:1 in both), and a stronger last inverter in the slice (3 um and 10 um) to drive the 45 fF buffer input. The edge is 47 ps at typical and 56 to 59 ps at the slow corners.
