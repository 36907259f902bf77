# Characterisation and views

Every built cell is characterised at both locked corners (tt_025C_0v50 and ss_n40C_0v50) on the netlist that `signoff extract` writes to build/extracted, because that is the netlist that signoff's logic and arcs checks simulate again. The models are the kit's libs.tech/combined. `make char libs` runs it all:

```
.venv/bin/python -m grapl.char --out build gr_xor2_1 gr_maj3_1 gr_ha_1 gr_fa_1
.venv/bin/python -m grapl.liberty --out build tt_025C_0v50 ss_n40C_0v50
.venv/bin/python -m grapl.verilog --out build gr_xor2_1 gr_maj3_1 gr_ha_1 gr_fa_1
```

The first writes build/char/CORNER/CELL.json, the second build/lib/grapl__CORNER.lib and the third build/verilog/CELL.v. `make views` copies the Liberty and Verilog files over the committed ones in lib/ and verilog/, and the rebuilt check of `signoff run` holds the two equal.

## One process per cell and corner

Loading the combined models takes about 8 s, and a transient after that takes a fraction of a second, so each cell and corner is one ngspice process with one deck and one .control block. The process runs on one thread in its own folder (build/char/run/CORNER/CELL), and a pool runs as many processes at once as this process may use cores. Each prints a line when it starts and when it ends, with its time and its count of transients.

The deck does four things in order:

1. A settle transient walks through every input change from every state of the other inputs, with a 20 ns ramp at tt and 1 us at ss, 10 fF on each output, and each vector held for 5 us at tt and 500 us at ss. A level is settled when it stays within 1 % of vdd of its end value over the last quarter of its hold, and right when it is within 10 % of vdd of the rail that cells/functions.toml gives. The same transient gives the input charge of every pin and the cell's speed, its slowest 20 % to 80 % output transition.
2. An operating point in every input state gives the leakage, vdd times the current out of VPWR and VPB.
3. If every level settled on its rail, the grid follows: for each input pin, each state of the other inputs under which the pin moves an output, each of 5 slews and each of 5 loads, one transient in which the pin rises and then falls.
4. The deck echoes an end line, and the reader refuses a log without it.

A cell that misses a level still gets its results file, with its levels, capacitances and leakage but no arcs. Its Liberty entry then has pins, capacitances, area, leakage and function but no timing, and the rest of the library builds. Any failure of the run itself (a missing netlist, an ngspice crash, a measure that printed "failed", a truncated log) is an error that names the cell and corner, and no figure of that run is written.

## Tables

| figure | definition |
| --- | --- |
| delay | input 50 % to output 50 % |
| transition | output 20 % to 80 % |
| input slew | a straight ramp whose 20 % to 80 % time is the index value (so 0 to 100 % in index / 0.6) |
| slew index | 0.25, 0.5, 1, 2 and 4 times the cell's speed at that corner, rounded up to two digits |
| load index | 2.5, 5, 10, 20 and 40 fF at both corners |
| internal energy | energy from VPWR and VPB over the edge, less the settled leakage over the same time, less C V² on an output rise |
| pin capacitance | charge into the pin over an input edge, divided by vdd, rise and fall apart |
| leakage | vdd times the current out of VPWR and VPB in each input state |

The slews follow the cell's speed because the ss delays are about 90 times the tt ones. A tt index would leave the ss tables wholly outside the cell's range. An arc has no `when`, so each delay entry holds the slowest state of the other inputs, and the transition entry comes from that same state. The energy entry is the mean over those states.

At ss -40 C a cell leaks a few tenths of a fA. ngspice's default gmin of 1e-12 S per node would carry more current than the devices, so the decks set gmin to 1e-18, and signoff/grapl.toml gives signoff's own runs the same value.

## Liberty and Verilog

The Liberty files use 1 ns, 1 pF, 1 V and 1 pW, and every table repeats its own index. Each cell has its own footprint, so that no tool swaps one adder style for another. The power pins are VPWR and VGND, with VPB and VNB as the n-well and substrate, as in the kit's libraries.

The Verilog models take their function from cells/functions.toml and their specify delays from both Liberty files. Each path has a min:typ:max triple for the rise and the fall. min is the least entry of the tt table, typ its middle grid point and max the middle grid point of the ss table, so each number lies inside its own corner's range.
