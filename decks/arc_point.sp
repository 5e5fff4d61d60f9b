* point ${i}: input_net_transition ${slew_lib} (library time), total_output_net_capacitance ${load_lib} (library cap)
alter cload ${cload_f}
alter @vin[pwl] = [ 0 ${v_from} ${tstart_s} ${v_from} ${tramp_end_s} ${v_to} ]
delete all
${stop}
tran ${tstep_s} ${tstop_s} 0 ${tmax_s}
meas tran delay${i} trig v(${pin}) val=${vin_th} ${in_edge}=1 targ v(${out}) val=${vout_th} ${out_edge}=1
meas tran trans${i} trig v(${out}) val=${vslew_from} ${out_edge}=1 targ v(${out}) val=${vslew_to} ${out_edge}=1
write p${i}.raw v(${pin}) v(${out}) i(vout) i(vin)
