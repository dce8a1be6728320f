* huadq slicer capture start state
* ======================================================================
* capture_start.sp : capture circuit settled from zero before its clocks
* ======================================================================

.include capture_start.param
.include capture_circuit.sp
.options num_threads=1

* ----------------------------------------------------------------------
* Transient from zero
* ----------------------------------------------------------------------
* capture_start.param holds the DAC code and the data source Vpad. The
* kit cells and slicers settle from zero (uic) at the capture run's own
* step limit and stop 50 ps before the first clock edge. The DAC output
* needs nanoseconds and is not settled here, so the bench presets it.
* Only the last few points are kept.

.param settle = {start - 50p}

.csparam step = {time_step}
.csparam settle = {settle}
.csparam kept = {settle - 5*time_step}

.control
tran $&step $&settle $&kept $&step uic
set filetype=ascii
write capture_start.raw
rusage all
.endc

.end
