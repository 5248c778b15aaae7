# The Verilated logic timed out of power-up on its third cycle

The first wake-up in the model ended in the failed state with status 0x81 (power-up time-out) three cycles after pd was released. The wrapper held `rst_n` low from the very first `eval`, so Verilator never saw a falling edge, the asynchronous reset never ran, and every register started at zero. A power-up time-out of zero then fired at once.

The wrapper now starts with `rst_n` high and the wake-up drives it low and high again with pd asserted, so the reset is a real edge. The logic then powered up, calibrated, searched and locked 11.8 µs after pd was released at typical.
