* profile.sp: the mission-profile transient of one cell (ageing flow, step 1).
* cell ${cell} at the fresh corner ${corner}: ${temp_C} C, VDD ${vdd_V} V. Rendered by overtime.profile; run by hand:
* ngspice -b deck.sp
* One period of ${vectors} vectors of ${vector_s} s each (${period_s} s); signal probabilities ${probabilities}, seed ${seed}.
* Each input change is a straight ramp of ${tramp_s} s from the vector boundary (the kit's mid-grid slew
* ${slew_s} s, ${slew_lo_pct}-${slew_hi_pct} %, / ${slew_span} x slew_derate). The last vector equals the first, so the
* stimulus is periodic. Every node is saved; the raw file ${raw} holds one period.
.title ${cell} mission profile at ${corner}
.include ${models}
.include ${netlist}
.option ${options}
.temp ${temp_C}
.param vdd=${vdd_V}

VPWR VPWR 0 {vdd}
VPB VPB 0 {vdd}
VGND VGND 0 0
VNB VNB 0 0
${sources}
XDUT ${ports} ${cell}
${loads}

.save all
.control
tran ${tmax_s} ${period_s} 0 ${tmax_s}
write ${raw}
quit
.endc
.end
