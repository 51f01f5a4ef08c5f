* two tones at 189 and 190 of fm/64 in series in every tx leg, alower and aupper a leg
rtx_p tx_p emf_p 50
rtx_n tx_n emf_n 50
vtx1_p emf_p tone_p sin(0 {alower} {189*fm/64})
vtx2_p tone_p 0 sin(0 {aupper} {190*fm/64})
vtx1_n emf_n tone_n sin(0 {-alower} {189*fm/64})
vtx2_n tone_n 0 sin(0 {-aupper} {190*fm/64})
rant_p ant_p 0 50
rant_n ant_n 0 50
rrx_p rx_p 0 50
rrx_n rx_n 0 50
