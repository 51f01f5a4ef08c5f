Gate edges cut at the start of the model's clock record
=======================================================

The model bench's parameter files gave Ib a fall edge of 765 ps at ss_cold and 539 ps at ss_hot, where its
waveform falls from 90 to 10% in 63 and 71 ps (79 and 88 ps for the model's linear edge). ``model/parameters.py``
keeps the clock record from I's first rising mid-rail crossing in the last periods, and at the slow corners Ib
falls 9 to 11 ps after that instant, so its first fall in the record kept its mid-rail crossing but lost its 90%
crossing and was paired with the next fall's. An edge now counts only when its own 10 and 90% crossings lie
inside the record within a quarter period of its mid-rail crossing, and ``signoff sim signoff/dipring.toml model
--samples 0`` on the extracted core writes every gate's edges within 0.1 ps of its waveform at all four corners.
The model's isolation at ss_cold moved only from 19.10 to 19.28 dB against 21.38 dB on transistors, so the cut
edge was not what kept the two apart (the real-number model's description, Agreement with the transistors).
