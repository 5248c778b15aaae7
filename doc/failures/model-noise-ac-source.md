# The noise deck aborted on the transmitter's PWL source

The first `.noise` run of the front end named the victim's PWL source as its input and stopped with "ac input not found", so no noise figure was printed. A `.noise` input must carry an AC value, and the bench transmitters have none.

The noise deck now writes its own transmitters as DC sources at the common mode, each behind 50 Ω, with `ac 1` on the victim's p side. It gave 0.63 mV rms at the eye nodes at typical in 15 CPU-seconds, most of it the kit's library load.
