* Setup and hold of every row of the demultiplexer timing table, and the worst of each group

* inputs
* An if on an undefined vector is quietly false, so the inputs are checked
* through a flag that is cleared first and must come out true.
let inputs_ok = 0
let inputs_ok = (npts eq length(time)) & (length(index) eq npts) & (dt gt 0) & (vhalf gt 0) & (tstart ge time[0]) & (tend gt tstart) & (tend le time[npts - 1])
if inputs_ok eq 0
  echo "error: the timing table needs npts, dt, index, vhalf and a window from tstart to tend inside the run"
  quit 1
end
if $?table eq 0
  echo "error: there is no timing table"
  quit 1
end
let nrows = $#table / 5
if nrows ne floor(nrows) | nrows lt 1
  echo "error: the timing table does not have five words a row"
  quit 1
end

* Every vector that this table writes, with its inputs. A node of the same
* name would be overwritten without notice, so a row that names one fails.
set work_vectors = ( time npts dt index vhalf tstart tend inputs_ok nrows row_group row_setup row_hold row field period group r crossing hit i tref tnext x d tr step tcross ph index_row hold_ps setup_ps far row_margin )
set work_vectors = ( $work_vectors demux_slicer_delay_ps demux_setup_margin_ps demux_hold_margin_ps demux_first_stage_margin_ps demux_second_stage_margin_ps demux_latch_margin_ps demux_handover_margin_ps demux_inner_margin_ps )

* setup and hold of every row, each against the first reference edge after
* the start-up, with the period checked against the next edge.
* A misspelt node or a garbled number only prints an error and leaves the
* vector unchanged, so every vector is cleared before it is read and the row
* then fails for want of edges, a group or a period.
let row_group = vector(nrows) * 0
let row_setup = vector(nrows) * 0
let row_hold = vector(nrows) * 0
let row = 1
while row le nrows
  let field = 5 * (row - 1) + 1
  set group_word = $table[$&field]
  let field = field + 1
  set reference = $table[$&field]
  let field = field + 1
  set edge = $table[$&field]
  let field = field + 1
  set node = $table[$&field]
  let field = field + 1
  let period = 0
  let period = $table[$&field]

  let group = 0
  foreach allowed 1 2 3 4 5 6
    strcmp other_group $group_word $allowed
    if $other_group eq 0
      let group = $allowed
    end
  end
  if group eq 0
    echo "error: timing row $&row has group $group_word instead of 1 to 6"
    quit 1
  end
  if period le 0
    echo "error: timing row $&row has no period"
    quit 1
  end

  foreach work $work_vectors
    strcmp other_reference $reference $work
    strcmp other_node $node $work
    if $other_reference eq 0 | $other_node eq 0
      echo "error: timing row $&row names $work, which the timing table writes"
      quit 1
    end
  end

  strcmp not_rise $edge rise
  strcmp not_fall $edge fall
  let r = 0 * time
  let r = v($reference) gt vhalf
  if $not_rise eq 0
    let crossing = r[1,npts-1] gt r[0,npts-2]
  else
    if $not_fall eq 0
      let crossing = r[0,npts-2] gt r[1,npts-1]
    else
      echo "error: timing row $&row has edge $edge instead of rise or fall"
      quit 1
    end
  end

  let hit = crossing * (time[1,npts-1] gt tstart)
  let i = vecmin(hit * index[1,npts-1] + (1 - hit) * npts)
  if i ge npts
    echo "error: timing row $&row finds no $edge edge of $reference after the start-up"
    quit 1
  end
  let tref = time[i - 1] + (vhalf - v($reference)[i - 1]) * dt / (v($reference)[i] - v($reference)[i - 1])
  let hit = crossing * (time[1,npts-1] gt tref + period / 2)
  let i = vecmin(hit * index[1,npts-1] + (1 - hit) * npts)
  if i ge npts
    echo "error: timing row $&row finds a single $edge edge of $reference"
    quit 1
  end
  let tnext = time[i - 1] + (vhalf - v($reference)[i - 1]) * dt / (v($reference)[i] - v($reference)[i - 1])
  if abs(tnext - tref - period) gt 20p
    echo "error: timing row $&row expects $reference to repeat after $&period s"
    quit 1
  end

  let x = 0 * time
  let x = v($node)
  let d = x gt vhalf
  let tr = abs(d[1,npts-1] - d[0,npts-2]) * (time[1,npts-1] gt tstart) * (time[1,npts-1] lt tend)
  if vecmax(tr) lt 1
    echo "error: timing row $&row sees no change of $node in the checked window"
    quit 1
  end
  let step = x[1,npts-1] - x[0,npts-2] + (1 - tr) * 1e3
  let tcross = time[0,npts-2] + (vhalf - x[0,npts-2]) * dt / step
  let ph = tcross - tref - period * floor((tcross - tref) / period)
  let index_row = row - 1
  let row_group[index_row] = group
  let row_hold[index_row] = vecmin(tr * ph + (1 - tr) * period)
  let row_setup[index_row] = vecmin(tr * (period - ph) + (1 - tr) * period)
  let hold_ps = row_hold[index_row] * 1e12
  let setup_ps = row_setup[index_row] * 1e12
  echo "timing row $&row $reference $edge $node setup $&setup_ps ps hold $&hold_ps ps"
  let row = row + 1
end

* worst of each group, every group present
let group = 1
while group le 6
  if vecmax(row_group eq group) lt 1
    echo "error: timing group $&group has no row"
    quit 1
  end
  let group = group + 1
end
let far = 1
let demux_slicer_delay_ps = 1e12 * vecmin((row_group eq 1) * row_hold + (row_group ne 1) * far)
let demux_setup_margin_ps = 1e12 * vecmin((row_group eq 2) * row_setup + (row_group ne 2) * far)
let demux_hold_margin_ps = 1e12 * vecmin((row_group eq 2) * row_hold + (row_group ne 2) * far)
let row_margin = min(row_setup, row_hold)
let demux_first_stage_margin_ps = 1e12 * vecmin((row_group eq 3) * row_margin + (row_group ne 3) * far)
let demux_second_stage_margin_ps = 1e12 * vecmin((row_group eq 4) * row_margin + (row_group ne 4) * far)
let demux_latch_margin_ps = 1e12 * vecmin((row_group eq 5) * row_margin + (row_group ne 5) * far)
let demux_handover_margin_ps = 1e12 * vecmin((row_group eq 6) * row_margin + (row_group ne 6) * far)
let demux_inner_margin_ps = 1e12 * vecmin((row_group ge 3) * row_margin + (row_group lt 3) * far)
