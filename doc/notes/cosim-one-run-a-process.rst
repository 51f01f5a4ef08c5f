Co-simulated sequencer ran only in the first transient of a deck
================================================================

A ``wakeup`` deck that looped over the three carrier phases inside one ngspice session got a working sequencer
in its first transient only. From the second on, ngspice warned of mismatched co-simulator port counts and
the sequencer's outputs stayed low, because d_cosim starts its Icarus runtime once a process. The wakeup bench
is now a command bench (``benches/phases.py``) that runs each carrier phase in its own ngspice process with
signoff's models and netlist, then runs the measurement on the three waveforms.
