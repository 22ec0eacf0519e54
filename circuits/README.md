# Netlist conventions

Every block is one hand-written ngspice subcircuit in this folder, named after the file. The leaf blocks are listed as cells in the sign-off configuration. The levels above them (`dco.sp`, `divider.sp`, `tdc.sp`, `phases.sp`, `sievephase.sp`) only wire leaf blocks and kit cells together, and the decks include them.

## Devices

Transistors are the kit's BSIM-CMG devices (`nmos_rvt`, `pmos_rvt`, and the `lvt` and `slvt` flavours where a reason is given). Their names start with `N`, as the OSDI model requires, and each gives `l` and `nfin`. Every transistor carries its own threshold mismatch:

```
Nn1 out in vss vss nmos_rvt l=40n nfin=4 delvtrand={mismatch*agauss(0,avt,1)/sqrt(4)}
```

The divisor is the square root of the device's own fin count. A deck sets `.param mismatch=0` for a nominal run and `.param mismatch=1` for a mismatch run, whose seed is given by `.option seed=N` ahead of the corner header, because ngspice keeps the first seed option it reads. `set rndseed` in a control block comes too late for values drawn while the netlist is read.

### Junctions

The kit's cards leave the junction section of BSIM-CMG empty, so a transistor carries junction capacitance on its drain and source only when it is given `asej`, `adej`, `psej` and `pdej`, and then with the model's defaults (CJS 0.5 fF/µm², CJSWS 0.5 fF/µm with grading 0.33, PBS 1.0 V and no gate-side sidewall term). Without them a drain carries only its overlap capacitance, about 0.011 fF a fin. BSIM-CMG takes the four as totals for the device, with no factor of fins or fingers.

The areas and perimeters follow from the kit's design rules. A fin pitch of 27 nm makes a device of nfin fins nfin × 27 nm wide (the W of the kit's cell netlists), and a gate pitch of 54 nm less the 20 nm gate of the kit's cells leaves a source or drain 34 nm long between two gates. The drawn `l` of a device does not change that length. The perimeter leaves out the edge along the gate. A net inside a subcircuit that joins the source or drain of exactly two transistors of one type, and nothing else but its wire load, is the diffusion shared by a series stack, and each of the two devices takes half of its own area and one end.

| Diffusion | Area | Perimeter | Function in `junction.inc` |
|---|---|---|---|
| own | nfin × 27 nm × 34 nm | nfin × 27 nm + 2 × 34 nm | `junction_area`, `junction_perimeter` |
| shared in a series stack | nfin × 27 nm × 34 nm / 2 | 34 nm | `shared_junction_area`, `shared_junction_perimeter` |

A file with transistors includes `junction.inc` below its title, and each device line passes its own fin count:

```
Nn1 out in vss vss nmos_rvt l=40n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={mismatch*agauss(0,avt,1)/sqrt(4)}
```

An own drain then adds 0.0140 fF a fin and 0.034 fF a device at 0 V, and 0.0117 fF a fin and 0.0285 fF a device at 0.7 V of reverse bias. `tools/apply_junction_rule.py` writes the four parameters onto every transistor line of `circuits/*.sp` and adds the include. The kit's standard cells keep the kit's netlists, which carry no junctions. The circuits do not carry the rule yet, because it moves the DCO's range rows (`doc/failures/junction-capacitance.md`).

Resistors and capacitors are ideal, because the kit has none, and spread with the corner: `{2k*rscale}` and `{20f*cscale}`.

Never put `m=` on an instance of an own subcircuit, since ngspice can drop it without a warning. Repeat the instance, or give the subcircuit a size parameter.

## Wire loads

Every net carries a wire capacitor to `vss`. A subcircuit loads the nets it creates, and the level that joins two blocks loads the net between them, so each net is loaded exactly once. Ports are loaded by the level above.

| Net | Load |
|---|---|
| local net | `{cwire*wire*cscale}` (0.15 fF) |
| ring node to its phase buffer | `{1f*wire*cscale}` |
| `fb`, `ref` and the divider input | `{2f*wire*cscale}` |
| lane phase trunk | pi of `{10f*wire*cscale}`, `{100*rscale*wire}`, `{10f*wire*cscale}`, with one sampler input at its far end |

`wire` is 1 in normal runs and 2 in the runs with doubled wiring, which scale the trunk resistance as well.

## Codes and polarities

| Signal | Sense |
|---|---|
| coarse `c5..c0`, fine `f7..f0` at the `dco` level | binary code, the DCO frequency rises with the code |
| `b5..b0`, `f7..f0` at `coarse_bank` and `fine_array` | high connects the capacitor; `dco.sp` drives each from the code bit through a `bank_driver` sized with the net, so that the bits of a carry change together |
| `en` | high runs the ring; low holds it in one differential state |
| `rst` | high holds the divider cells with their outputs low; after release the first DIV2 output rises on the first rising ph0 edge, and div8 and fb on the fourth |
| TDC code | number of ones in `q15..q0`, thermometer from `q0`; it rises as `fb` lags `ref`, is 8 around the centre that bench tdc prints as `centre_ps` (about one LSB with `fb` ahead) and saturates at 0 and 16 |

The code inputs of `dco.sp` load their nets in proportion to the bit's weight, from 3 fins of gate on `f0` to 768 on `c5`, so whatever drives them must give the bits of one code change equal edges.

Kit cells keep the kit's port order (`VSS VDD A Y` for `INVx1_ASAP7_75t_R` and `INVx2_ASAP7_75t_R`). The kit's BUFx2 is not used, because its netlist has no operating point with its input low.
