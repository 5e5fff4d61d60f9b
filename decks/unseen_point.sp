* point ${i} (${id}): input_net_transition ${slew_lib}, c2 ${c2_lib}, rpi ${rpi_ohm} ohm, c1 ${c1_lib} (library units)
alter c2 ${c2_f}
alter rpi ${rpi_ohm}
alter c1 ${c1_f}
alter @vin[pwl] = [ 0 ${v_from} ${tstart_s} ${v_from} ${tramp_end_s} ${v_to} ]
delete all
${stop}
tran ${tstep_s} ${tstop_s} 0 ${tmax_s}
meas tran tin${i} when v(${pin})=${vin_th} ${in_edge}=1
meas tran delay${i} trig v(${pin}) val=${vin_th} ${in_edge}=1 targ v(${out}) val=${vout_th} ${out_edge}=1
meas tran trans${i} trig v(${out}) val=${vslew_from} ${out_edge}=1 targ v(${out}) val=${vslew_to} ${out_edge}=1
