* receiver.sp: one input pin of one cell driven through a series resistance, at points, in one ngspice process.
* cell ${cell}, input ${pin} ${edge}, side state ${side}, output ${out} loaded
* corner ${corner}: ${temp_C} C, VDD ${vdd_V} V. Rendered by overtime.checks.receiver; run by hand: ngspice -b deck.sp
* Supplies and options are those of arc.sp. The source Vs is a straight ramp whose ${slew_lo_pct}-${slew_hi_pct} % time is the point's
* source slew (full ramp = slew / ${slew_span} * slew_derate), starting at ${tstart_s} s; it drives the pin through Rs, and
* the output carries the point's load. Each point measures when the source and the pin cross the delay threshold,
* and when the pin crosses the far slew threshold and both slew thresholds. Points change Rs, the load and the ramp
* with `alter`.
.title ${cell} input ${pin} ${edge} behind Rs at ${corner}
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
Vs src 0 PWL(0 ${v_from} ${tstart_s} ${v_from} ${tramp0_end_s} ${v_to})
Rs src ${pin} ${r0_ohm}
XDUT ${ports} ${cell}
Cload ${out} 0 ${cload0_f}

.control
${points}
quit
.endc
.end
