# Loop deck without an operating point at ff_cold

At ff_cold the loop deck found no operating point, although the 1 Gohm shunt on every node let it converge at tt and ss_hot. Dynamic gmin, true gmin, source stepping and the transient's own start all failed, every node came out NaN, and the first singular pivot was named on a lane sampler node. The first start of bench loop (`loop_tune`, logic held in reset) stopped there.

## Cause

The TDC's two delay lines are long chains of inverters. From refin the ref path runs through the receiver, the TDC's ref buffer and 16 stages, about 36 inverters, and from the TSPC output the fb path runs through the six-stage offset chain and 16 stages, about 38. In the DC solution every one of them sits at a rail, but the Newton iterates pass the lines through their high-gain region, where the gains of the stages multiply along the line. In the loop deck at ff_cold the iterates grow until the kit's compact model returns NaN, while at tt and ss_hot they stay in range.

The failure follows the length of the lines and not any one cell. Scratch decks of the loop at ff_cold, each a 1 ps transient with the logic held in reset, gave:

| Deck | Operating point |
|---|---|
| whole deck | fails |
| without the TDC | converges |
| without the 16 samplers, or without the 16 stages | fails |
| without the fb offset chain, or with its input on ground instead of fb | converges |
| offset chain slvt devices replaced by rvt | fails |
| nodeset on all 72 line nodes | fails |
| `.ic` on the offset chain's first node only | fails |
| `.ic` on the four nodes of the fix below | converges |

Bench tdc's own deck (receiver, TSPC-like fb driver and TDC, no shunt) shows the same with ref low and fb high. It fails at ff_cold with and without the 1 Gohm shunt, and at tt without it. With the samplers removed it fails with 16 stages and converges with 14, 12, 8 or 1. It converges with a nodeset on every line node, with ref high as well, or with the four held nodes below.

A nodeset alone is no cure in the whole deck, since it is released after the first iterations and the later Newton steps of the whole deck cross the lines again. A power-up ramp of vdd from 0 over 100 ps was tried as well. It gives a trivial operating point, but the transient stopped on a step too small at 164 ps, while the TDC lines were still settling from the ramp.

## Fix

Bench loop holds four TDC nodes at their rest values while the operating point is found (`.ic`, released at time 0):

| Node | Held at | Cuts |
|---|---|---|
| `xtop.xtdc.rb1` | vdd | the ref line from the receiver |
| `xtop.xtdc.o1` | vdd | the fb line from the divider |
| `xtop.xtdc.r8` | 0 | the ref line in half |
| `xtop.xtdc.f8` | 0 | the fb line in half |

These are the values of the solution itself, since ref and fb are low at time 0 in every run of the bench. The reference pulse starts low, and the divider is held in reset until 1.5 ns. Release therefore moves nothing. In the 1 ps run at tt the held nodes stayed within 5 uV of their held values after release. The circuit is unchanged, since a powered chip reaches this state by a transient and never solves it from an arbitrary guess.

The 1 ps transient of the loop deck with the logic held in reset now finds its operating point at ff_cold (10 s), tt (7 s) and ss_hot (12 s) in scratch runs with the corners' headers. The whole loops at tt and ss_hot were not rerun here.

## Time step

With the operating point found, the first start (`loop_tune`) stopped on a step too small at 2.53 ns, at the first TDC decision after the divider's release, with fb's edge in the first stages of the fb line and the samplers of stages 0 and 1 deciding. Scratch reruns of the same deck ran through the whole 8 ns start with a largest step of 2 ps (95 s) and of 1 ps (144 s), while 3 ps stopped at the same point again. Bench loop now runs each deck with 3 ps steps, and when that run stops on a step too small it runs the deck again with 2 ps steps and keeps that step for the later runs of the bench. At tt and ss_hot the first run goes through, so their decks and run times do not change. The ff_cold start deck with the four held nodes, given the tt and ss_hot headers, ran through its 8 ns with 3 ps steps in scratch runs (77 and 71 s).

A run of bench loop at ff_cold with both changes (`signoff sim signoff/sievephase.toml loop --corner ff_cold`, schematic) found band 21 fine 131 at 4.7978 GHz and a TDC LSB of 3.065 ps. Its first start reran with 2 ps steps, and both starts ran through. The second start put the DCO at 4.7935 GHz with fine code 91 (preset error -6.46 MHz), and the 223 ns main transient began with 2 ps steps. Its outcome is not recorded in this note.
