# The pulse transient cost more than the model's whole budget

The first deck for the three pulse responses stepped the transmitters 10 ns apart and ran 40 ns at a 2 ps step ceiling with the Sparse solver. After 2 CPU-minutes it had reached 12 ns and was stopped, because the channel of three coupled lanes sets the cost of every time step.

The deck now uses KLU with 1 TΩ shunts and a 10 ps ceiling, as the lane does, and spaces the steps 7.5 ns apart, which covers the 14 UI that the pulses need. It takes about 50 CPU-seconds at typical. The steps were also reordered with the aggressors first, because the victim's step still rises by about 1.5 mV a UI 7 ns after launch, which would have leaked into a pulse measured after it.
