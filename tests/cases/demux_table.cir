Known-answer waveforms for the demultiplexer timing table
* clka rises at 1.005 ns and falls at 2.005 ns every 2 ns, clkb at 0.505 and 2.505 ns every 4 ns
vclka clka 0 pulse(0 1.8 1n 10p 10p 990p 2n)
vclkb clkb 0 pulse(0 1.8 0.5n 10p 10p 1990p 4n)

* dat and datb cross at 1.305 and 1.505 ns every 2 ns, datc at 1.205 and 1.805 ns
vdat dat 0 pulse(0 1.8 1.3n 10p 10p 1990p 4n)
vdatb datb 0 pulse(0 1.8 1.5n 10p 10p 1990p 4n)
vdatc datc 0 pulse(0 1.8 1.2n 10p 10p 590p 2n)

* a node that never moves, a clock with one edge in the window, and clka again
* under the name of a vector that the table writes
vquiet quiet 0 0
vonce once 0 pulse(0 1.8 6n 10p 10p 100n 200n)
vstep step 0 pulse(0 1.8 1n 10p 10p 990p 2n)

* dat with extra crossings at 3.405 and 3.905 ns, before the window, and at
* 21.005 ns, after it
vlate late late_base pwl(0 0 3.4n 0 3.41n 1.8 3.9n 1.8 3.91n 0 21n 0 21.01n 1.8)
vlate_base late_base 0 pulse(0 1.8 1.3n 10p 10p 1990p 4n)

* a clock rising at 4.405 ns every 2 ns, after one stray rise at 1.605 ns
vwake wake wake_base pwl(0 0 1.6n 0 1.61n 1.8 1.9n 1.8 1.91n 0)
vwake_base wake_base 0 pulse(0 1.8 4.4n 10p 10p 990p 2n)

.control
set num_threads=1
tran 5p 24n 0 20p
linearize v(clka) v(clkb) v(dat) v(datb) v(datc) v(quiet) v(once) v(step) v(late) v(wake)
let npts = length(time)
let dt = time[1] - time[0]
let index = vector(npts)
let vhalf = 0.9
let tstart = 4n
let tend = 20n

.include timing_rows.ctl
.include $ROOT/benches/demux_timing.ctl

echo "demux_slicer_delay_ps = $&demux_slicer_delay_ps"
echo "demux_setup_margin_ps = $&demux_setup_margin_ps"
echo "demux_hold_margin_ps = $&demux_hold_margin_ps"
echo "demux_first_stage_margin_ps = $&demux_first_stage_margin_ps"
echo "demux_second_stage_margin_ps = $&demux_second_stage_margin_ps"
echo "demux_latch_margin_ps = $&demux_latch_margin_ps"
echo "demux_handover_margin_ps = $&demux_handover_margin_ps"
echo "demux_inner_margin_ps = $&demux_inner_margin_ps"
.endc
.end
