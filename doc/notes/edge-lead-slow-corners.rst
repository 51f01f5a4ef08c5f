Edge runs unsettled at the slow corners
=======================================

The first whole run with the short band-edge windows failed ``ring_tx`` at ss_cold and ss_hot: the isolation at
2.4827 GHz (ss_cold) and 2.3990 GHz (ss_hot) differed by 0.066 and 0.163 dB between the window and the window
half its length earlier, at 45.9 and 53.7 dB. Sliding the window through the ss_hot run showed a steady drift,
54.4 dB at 24 ns falling to 53.55 dB at 43.6 ns with a time constant near 7 ns, not scatter. The leads were sized
at tt, where the same isolation sits near 34 dB and the drift is hidden. Each edge run now has 28 ns of settling
before the half window that the check compares, in place of 13 to 14 ns.
