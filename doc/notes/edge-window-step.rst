Edge isolation read as unsettled at ss_hot
==========================================

``ring_tx`` at ss_hot failed its own window check: at 2.483 GHz the isolation of the two halves of the 60 ns
window differed by 0.079 dB (48.64 and 48.72 dB). Sliding 30 ns windows showed no trend, only a scatter of
0.06 dB, and the same edge run with the largest time step cut from 10 ps to 5 ps passed the check and read
45.5 dB, so the scatter was interpolation error of the coarser step on a signal 48 dB down. Every circulator
bench now runs with a 5 ps largest step, which costs about 15% more CPU time.
