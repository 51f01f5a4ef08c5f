Short edge windows cannot be split in halves
============================================

With the band-edge tones moved to 47 fm/16 and 76 fm/25, each window is only 16 or 25 modulation periods long.
Split in halves, the windows can no longer part the tone from mixing lines a sixteenth of fm away, some 9 to 12
dB above it, and on real data the second half's isolation read 13 to 26 dB wrong. The settle check now compares
the exact DFT of the window with that of a whole window half its length earlier, still to 0.05 dB. With leads of
24 and 28 ns the check reads 0.026 and 0.030 dB at tt, and the figure is within 0.002 dB of a 40 ns lead.
