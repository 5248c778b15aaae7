# Flow: hold misses on the register port

The first routed run of the working tree on 2026-12-21 gave the register port's inputs a minimum input delay of 0 ns, as if the chip launched reg_addr and reg_wdata right at the clk250 edge on the port. Our own registers see that edge after a clock tree of about 0.7 ns at the fast corner, so 11 endpoints missed hold after routing, the worst by 0.14 ns at the fast corner (reg_addr to u_registers reg_rdata) and by 0.02 ns at the slow one. The hold repair left them, because the same paths also miss setup at the slow corner (`flow-slow-corner-setup.md`) and a delay cell would make that worse.

The chip launches the register port from its own clk250 registers, which sit behind a clock tree like ours. The constraint now takes 0.5 ns of that launch for hold (`set_input_delay -min 0.5`), and the hold misses are gone. This is a requirement on the chip: its register port must not change earlier than 0.5 ns after the clk250 edge at our port, at the fast corner.
