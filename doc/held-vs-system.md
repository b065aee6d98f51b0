# numbat-vref held benches against the whole circuit

## 1. Comparison

The held benches (`drift`, `line`, `model`) calibrate the whole circuit with
its controller at the corner's own temperature, hold the code and then move
temperature or supply on the held circuit, driven through the kit buffers and
up-shifters of `vref_top` (design notes 46 to 49). The `system` bench powers
the whole circuit up and calibrates it at the temperature of each run. Every
run below ended on code 31, so the two benches hold the same trim at every
point, and the held output is the rotating period mean of the nine DEM states
moved by the live rotation's shift.

The table sets the held output of `drift` beside the `system` output at the
same corner and temperature. Both come from the clean-clone run of commit
101a633 (`.ci/run`, extracted `vref_qarray`, `vref_rarray`, `vref_pair` and
`vref_route`, the other blocks as schematic).

| corner | temperature | `drift`, held | `system` | held less system |
|---|---|---|---|---|
| tt | -40 C | 598.605 mV | 598.605 mV | +0.000 mV |
| tt | 27 C | 600.115 mV | 600.095 mV | +0.020 mV |
| tt | 125 C | 600.485 mV | 600.478 mV | +0.007 mV |
| ss_cold | -40 C | 601.383 mV | 601.345 mV | +0.038 mV |
| ss_cold | 125 C | 605.752 mV | 605.764 mV | -0.012 mV |
| ff_hot | -40 C | 596.927 mV | 596.886 mV | +0.041 mV |
| ff_hot | 125 C | 597.323 mV | 597.307 mV | +0.016 mV |

Every pair agrees within 0.05 mV, well inside 0.3 mV. Before the held decks
took the circuit's own drive, the rotation shift that the held drive gave was
-1.33 mV at tt and -2.52 mV at ff_hot against -0.45 and -0.57 mV between the
static mean and the whole circuit.
