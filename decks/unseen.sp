* unseen.sp: one arc of one cell driving a pi net, at points off the table grid, one ngspice process.
* cell ${cell}, arc ${arc}, output ${out_edge_word}, input ${pin} ${in_edge_word}, side state ${side}
* corner ${corner}: ${temp_C} C, VDD ${vdd_V} V. Rendered by overtime.direct; run by hand: ngspice -b deck.sp
* Supplies, options, input ramp and stop rule are those of arc.sp. The input ramp's ${slew_lo_pct}-${slew_hi_pct} % time is the
* point's input_net_transition (full ramp = slew / ${slew_span} * slew_derate) and it starts at ${tstart_s} s. The output pin
* ${out} drives a pi net, with C2 on the pin, Rpi to the far node ${out}_far and C1 there. Delay (input ${in_th_pct} % to
* output ${out_th_pct} %), slew and the stop condition all look at the driver pin. Points change the ramp and the pi
* elements with `alter`, and each one deletes the previous point's stop.
.title ${cell} ${arc} ${out_edge_word} at ${corner}, pi net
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
C2 ${out} 0 ${c20_f}
Rpi ${out} ${out}_far ${rpi0_ohm}
C1 ${out}_far 0 ${c10_f}

.control
${points}
quit
.endc
.end
