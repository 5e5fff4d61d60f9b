* receiver_model.sp: the two-piece receiver model of one input pin and edge behind the source and resistance of
* receiver.sp, at the same points, in one ngspice process.
* cell ${cell}, input ${pin} ${edge}, corner ${corner}: model values from ${library}
* Run by hand: ngspice -b deck.sp. The pin is a capacitor of C1 until the node crosses the delay threshold
* (${v_th} V) and C2 after it, so C1 holds for the first part of the edge in time on both edges. Each point sets C1,
* C2 (looked up at the slew the transistor pin saw) and Rs with `alterparam`, rebuilds the circuit with `reset`,
* then changes the ramp with `alter` and measures the same crossings as receiver.sp.
.title receiver model of ${cell} input ${pin} ${edge} at ${corner}
.option ${options}
.param c1=${c10_f} c2=${c20_f} rs=${r0_ohm}

Vs src 0 PWL(0 ${v_from} ${tstart_s} ${v_from} ${tramp0_end_s} ${v_to})
Rs src pin {rs}
Cpin pin 0 C='v(pin) ${first_side} ${v_th} ? c1 : c2'

.control
${points}
quit
.endc
.end
