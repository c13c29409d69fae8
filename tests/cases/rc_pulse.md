The reader tests run rc_pulse.cir through ngspice at start and read what it writes.
