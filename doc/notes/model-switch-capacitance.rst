Quad nodes short of capacitance in the model
============================================

The model placed the capacitance that the held core shows across an open switch also across a closed one,
where the core shows 19 fF less (ss_cold, extracted core), so every quad node was 19 fF short to ground. With
its phases held, the model's ring differed from an .ac of the same ring on transistors by 0.11 dB and 0.7
degrees at RX, 45 dB under the source voltage. The ends of each switch now take that difference, so each node
keeps the capacitance to ground of the held states, and the held ring agrees to 77 dB under the source voltage.
In ``signoff sim signoff/dipring.toml model --samples 0`` on the extracted core the model's loss moved 0.015 to
0.020 dB toward the transistors' at every corner and its centre isolation 0.06 to 0.14 dB.
