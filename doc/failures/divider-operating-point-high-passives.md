# Divider bench without an operating point at ff -40 C with resistors and capacitors at 1.15

At the crossing of the ff process (0.735 V, -40 C) with every resistor and capacitor at 1.15 of nominal, bench divider stopped at the operating point of its first deck (`divider_ends`), with ngspice naming `xbias.vn` after gmin and source stepping failed. It printed no figure. This is the single-bench schematic run of `make crossings` on revision 35e5850 (crossing `ff_passives_high` in `doc/crossings.md`). The bench passes at ff_cold itself.

On revision d392c74, with the divider's input inverters, the same crossing (single-bench run, schematic) found the operating point of both chain decks with single wiring and met row divider_chain. Two decks still failed at `xbias.vn`. The one-run restart deck failed, so the restart spread came from the two plain transients, and with doubled wiring the first deck failed again, so row divider_chain_wire2x got no figure.

## Cause

The bench sets the bias core's nodes near their running values (`istarve` 0.5 V, `vn` 0.3 V, `vp` vdd - 0.4 V, `vm` 0.46 V), which were found at the sign-off corners. At this crossing the bias runs at 14.2 uA on itail1, against 19.0 uA at ff_cold, so its nodes sit further from that nodeset. The solved operating point there has `istarve` at 0.443 V, `vn` at 0.296 V, `vp` at 0.348 V and `vm` at 0.424 V. Doubled wiring changes only the phase trunks' resistance in DC, yet it moves the solver from success to failure, so the solve is close to failing with the usual nodeset. Scratch reruns of the failing decks, with a 20 ps transient and the crossing's own header, gave:

| Change | First deck, doubled wiring | One-run restart deck |
|---|---|---|
| none | fails at `xbias.vn` (108 s) | fails at `xbias.vn` |
| `gmin=1e-10 rshunt=1e9`, the options of the DCO bench's decks | converges after gmin stepping fails (126 s) | |
| nodeset of `istarve` 0.44 V, `vp` vdd - 0.385 V and `vm` 0.42 V | converges in dynamic gmin stepping (51 s) | converges in dynamic gmin stepping (51 s) |

The gmin and rshunt options also act on every time point, and the DCO bench needs them for its own decks, so they were not taken here.

## Fix

A chain run of bench divider that finds no operating point ("Transient op failed") is repeated with the bias started near its low-current levels (`bias_nodeset` with `low_bias` in `sievephase/divider.py`), and the bench keeps those levels for its later runs, the restart decks included. The one-run restart deck is not repeated with them, because of the scatter below. Where it fails, the bench falls back to the two plain transients, which take the chain's levels. At the sign-off corners the first operating point converges, so their decks are unchanged, and bench model keeps the usual nodeset.

## Result

The crossing run on revision 06966a4 (`signoff sim signoff/sievephase.toml divider --corner ff_cold --at temp=-40 --at rscale=1.15 --at cscale=1.15`, schematic) met rows divider_chain and divider_chain_wire2x:

| Wiring | Low-current start | Wrong counts | DCO in the four windows | Least t_CKQ margin | Power |
|---|---|---|---|---|---|
| x1 | restart deck only | 0 | 2.713, 7.641, 3.984, 4.812 GHz | 75.7 % | 0.165 mW |
| x2 | every deck, from the first | 0 | 2.698, 7.388, 4.003, 4.825 GHz | 69.6 % | 0.167 mW |

The chain figures with single wiring are those of the run on d392c74, because both chain decks converged there and are unchanged. Bench divider at tt 25 C on revision b59fa23 (`signoff sim signoff/sievephase.toml divider --corner tt --at temp=25 --at wire=1`, schematic) found every operating point at the first attempt, so it ran the decks of d392c74, whose first deck matches that of the CI run of d392c74 at tt -40 C line for line but for its header. It counted 0 wrong periods at 2.526, 7.236, 4.012 and 4.850 GHz, with a least t_CKQ margin of 79.7 %, 0.214 mW and a restart spread of 191.2 ps from the one-run deck.

## Open

With its operating point found, the one-run restart deck gives release delays from 155 to 1843 ps with single wiring and from 206 to 1466 ps with doubled wiring, against a spread of 196 ps from the two plain transients on d392c74. The first fb edge after a release comes either about 170 ps or 1.1 to 1.8 ns after it, with no order in the release phase, and rst swings fully in every hold. The start levels most likely cause it, not the one-run deck. A scratch rerun of the same one-run deck at the crossing with single wiring, the usual nodeset and `gmin=1e-10 rshunt=1e9` found its operating point in dynamic gmin stepping and gave delays from 815.7 to 1011.0 ps at release phases 0.048 to 0.983, a spread of 195.3 ps. The low-current start therefore appears to land the deck in another DC solution, whose state the divider's reset does not clear. Which node holds that state was not found. No limit applies to restart_spread_ps, but the figure of the low-current start is not the design's, and a retry with the DCO bench's options in place of the nodeset is the likely fix, not yet run through the bench.
