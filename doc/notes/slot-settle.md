# Slot settling at the comparator's gates

The search gives each trial bit a 5-cycle slot: the code steps as a strobe ends, and the next strobe rises 4 us
later. The comparator decides on its gates, each behind 39 kohm and 6 pF (240 ns at tt), not on `vout`, so
`slot_settle` and `slot_settle_hot` time the difference between the pair's gates (`xtop.xcmp.gp` less
`xtop.xcmp.gn`) after the code steps from 32 to 0 or 16. The settling time is the last exit from a band of
0.35 mV about the mean over 15 to 20 us after the step, the same band as before (about 1/4 of the smallest LSB).
`settle` prints `vout`'s own settling beside it as `vout_settle_us`.

## Gates against vout

`signoff sim signoff/transresistor.toml settle settle_end`, all four blocks extracted, each row at its own
corners (slot_settle at the three sign-off corners, slot_settle_hot at ss_1p08V_0C with temp 85):

| corner | code | vout (before), us | gates (after), us |
|---|---|---|---|
| tt_1p20V_27C | 0 | 2.015 | 2.397 |
| tt_1p20V_27C | 16 | 1.734 | 2.113 |
| ss_1p08V_0C | 0 | 2.425 | 3.017 |
| ss_1p08V_0C | 16 | 2.087 | 2.666 |
| ff_1p32V_85C | 0 | 1.866 | 2.061 |
| ff_1p32V_85C | 16 | 1.656 | 1.850 |
| ss_1p08V_0C, 85 C | 0 | 2.554 | 3.013 |
| ss_1p08V_0C, 85 C | 16 | 2.247 | 2.689 |

The gates lag `vout` by 0.2 to 0.6 us, about the 0.5 us that the design review of the drawn front end
estimated. The worst case, ss at code 0, reads 3.02 us of the 4 us slot, so both rows keep a quarter of their
limit. The lag follows the rhigh's corner, largest at ss (`wcs`) and smallest at ff (`bcs`).
