Substrate tie beside the taller source block
============================================

The first pass of the quad with 9 um row spacing failed M5.f at both outer quad ends (``signoff run
signoff/rfcore.toml``). The Metal5 drop from the quad's substrate tie to the vss trunk stood 0.59 um from the
source block of the end column, and the taller block now ran beside it for 11.7 um, past the 10 um over which
a line wider than 5 um needs 0.6 um of space. The tie column moved out by 0.03 um (``tie`` 6.84 in the quad's
table), which keeps its Metal1 bar on the guard rings and leaves 0.62 um, and the rerun passed DRC and LVS.
