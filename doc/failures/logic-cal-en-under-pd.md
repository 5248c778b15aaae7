# Logic: cal_en stayed high through pd

The first cut registered `cal_en` with the other analog controls on `rst_n` alone. When pd arrived during offset calibration, the sequencer went to its off state at once, but clk250 had already stopped, so the registered `cal_en` kept its high level for the whole power-down. The pd/reset unit test (`tests/rtl/tb_power_down.sv`, pd in every step) caught it. `cal_en` now has its own register on the reset that pd clears asynchronously. `dac_code` and the trims still hold their last values under pd, because the blocks they control are powered down and are set again by the next wake-up.
