* point ${i} (${id}): source slew ${slew_lib}, load ${load_lib} (library units), Rs ${r_ohm} ohm
alter rs ${r_ohm}
alter cload ${cload_f}
alter @vs[pwl] = [ 0 ${v_from} ${tstart_s} ${v_from} ${tramp_end_s} ${v_to} ]
tran ${tstep_s} ${tstop_s} 0 ${tmax_s}
meas tran tsrc${i} when v(src)=${v_th} ${edge}=1
meas tran tth${i} when v(${node})=${v_th} ${edge}=1
meas tran tfar${i} when v(${node})=${v_far} ${edge}=1
meas tran tlo${i} when v(${node})=${v_lo} ${edge}=1
meas tran thi${i} when v(${node})=${v_hi} ${edge}=1
