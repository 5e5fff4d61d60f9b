* arc.sp: one timing table of one arc, filled point by point in one ngspice process.
* cell ${cell}, arc ${arc}, output ${out_edge_word}, input ${pin} ${in_edge_word}, side state ${side}
* corner ${corner}: ${temp_C} C, VDD ${vdd_V} V. Rendered by overtime.characterise; run by hand: ngspice -b deck.sp
* Each point: the input is a straight ramp whose ${slew_lo_pct}-${slew_hi_pct} % time is the index slew (full ramp =
* slew / ${slew_span} * slew_derate), starting at ${tstart_s} s; the load hangs on the output through Vout (0 V), whose
* current is the output current (positive into the load). Points change the ramp and the load with `alter`, which
* keeps the parsed circuit (a `reset` per point re-expands it, about 60 ms a point).
* A point ends at its `stop when` line, once its ramp has ended and the output has all but finished its edge; the
* tran stop time is only the ceiling. A stop condition stays in force for every later tran of the process, so each
* point deletes the one before it. The pin-capacitance point has no stop: its pin charge needs the whole window.
* ngspice prints "pause requested" at each stop, and "breakpoint in the past, ignored" when a point's stop is set
* while the previous point's run is paused later than this ramp's end; only the breakpoint is dropped, the
* condition stands.
.title ${cell} ${arc} ${out_edge_word} at ${corner}
.include ${models}
.include ${netlist}
.option ${options}
.temp ${temp_C}
.param vdd=${vdd_V}

VPWR VPWR 0 {vdd}
VPB VPB 0 {vdd}
VGND VGND 0 0
VNB VNB 0 0
${side_sources}
Vin ${pin} 0 PWL(0 ${v_from} ${tstart_s} ${v_from} ${tramp0_end_s} ${v_to})
XDUT ${ports} ${cell}
Vout ${out} ${out}_load 0
Cload ${out}_load 0 ${cload0_f}

.control
${points}
quit
.endc
.end
