* idvg.sp: Id-Vg sweeps of single transistors ("units"), for the constant-current threshold.
* ${title}
* corner ${corner}: ${temp_C} C, VDD ${vdd_V} V. Rendered by overtime.idvg; run by hand: ngspice -b deck.sp
* Each unit is a .subckt unit_<k> d g s b holding the lines of one device. nMOS units: source and bulk at 0, gate
* at gn (swept 0 .. VDD), drain at dn; pMOS units: source and bulk at VDD, gate at gp = VDD - gn, drain at dp. Each
* unit's drain current is the current of its own 0 V source Vd<k> (positive for a conducting device of either
* polarity). First sweep: |Vds| = ${vds_lin_V} V (lin.raw); then the drain sources are altered to |Vds| = VDD
* (sat.raw). The gate steps by ${step_V} V.
.title idvg ${title}
.include ${models}
${includes}
.option ${options}
.temp ${temp_C}

Vdd vdd 0 ${vdd_V}
Vg gn 0 0
Egp gp vdd gn 0 -1
Vdn dn 0 ${vdn_lin_V}
Vdp dp 0 ${vdp_lin_V}

${units}

${instances}

.control
dc Vg 0 ${vdd_V} ${step_V}
write lin.raw ${vectors}
alter Vdn dc = ${vdn_sat_V}
alter Vdp dc = ${vdp_sat_V}
dc Vg 0 ${vdd_V} ${step_V}
write sat.raw ${vectors}
quit
.endc
.end
