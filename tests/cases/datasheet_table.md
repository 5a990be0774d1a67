| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| highest band at the highest control voltage | at least 1200 | 1442.2 | MHz | ss_hot_low | 1442.2 | 2491.8 | met on the schematic |
| largest output duty error from 50% for input duty of 40 to 60%, at 600 and 1200 MHz | at most 1.5 | 0.568 | % | ss_hot_low sample 2 | 0.401 | 0.568 | met on the schematic |
| largest phase error over the last ten reference cycles | at most 50 | 61.2 | ps | ss_hot_low | 10.8 | 61.2 | missed on the schematic |
| supply power of the whole IP in lock at 1200 MHz | at most 20 | 11.77 | mW | tt | 11.77 | 11.77 | met on the schematic |
| largest change of the output duty over the last 20 ns of each dcc case and mismatch sample, so that no case passes before its duty loop has settled | at most 0.1 | 0.096 | % | tt sample 2 | 0.074 | 0.096 | met on the schematic |
| output duty with correction disabled, started from vcp and vcn 100 mV apart; the output must still toggle | at least 25 | 45.07 | % | ff_cold_high | 45.07 | 49.29 | met on the schematic |
| output duty with correction disabled, started from vcp and vcn 100 mV apart; the output must still toggle | at most 75 | 49.29 | % | ss_hot_low | 45.07 | 49.29 | met on the schematic |
| failed checks of the self-checking logic and bring-up bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and antenna violations after detailed routing | at most 0 |  |  |  |  |  | not measured |
| integrated rms jitter at 1200 MHz, stretch goal | at most 9 | 8.52 | ps | ss_hot_low | 5.93 | 8.52 | met on the schematic (stretch) |
