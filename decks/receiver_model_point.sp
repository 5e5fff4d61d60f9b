* point ${i} (${id}): C1 ${c1_lib}, C2 ${c2_lib} (library units), Rs ${r_ohm} ohm
alterparam c1=${c1_f}
alterparam c2=${c2_f}
alterparam rs=${r_ohm}
reset
alter @vs[pwl] = [ 0 ${v_from} ${tstart_s} ${v_from} ${tramp_end_s} ${v_to} ]
tran ${tstep_s} ${tstop_s} 0 ${tmax_s}
meas tran tsrc${i} when v(src)=${v_th} ${edge}=1
meas tran tth${i} when v(${node})=${v_th} ${edge}=1
meas tran tfar${i} when v(${node})=${v_far} ${edge}=1
meas tran tlo${i} when v(${node})=${v_lo} ${edge}=1
meas tran thi${i} when v(${node})=${v_hi} ${edge}=1
