# Device characterisation

The analog blocks are sized from gm/ID and delay tables that we sweep from the kit's low-voltage devices (sg13_lv_nmos and sg13_lv_pmos) with ngspice. The tables are small CSV files, committed, and rebuilt with `make characterise`, which needs the kit headers from `make kit` and takes well under a minute with two ngspice processes. The decks and logs go to the build folder. Every run either rewrites all the requested tables or stops with a non-zero exit and writes none, so a failed deck, a failed measure or an unparsed line never ends up in a table.

## Tables

| Table | Contents |
|---|---|
| `tables/gmid_nmos_<corner>.csv`, `tables/gmid_pmos_<corner>.csv` | ID/W, gm/ID, gm/gds and fT against VGS for L = 0.13, 0.26, 0.5 and 1.0 um |
| `tables/gmid_digest.csv` | The same quantities read off at gm/ID = 5, 10 and 15 for every device, corner and length |
| `tables/inverter_delay.csv` | Inverter propagation delays and edge times at fan-out 1 and 4, L = 0.13 and 0.26 um |
| `tables/mismatch_tt.csv` | Standard deviation of VT and of the drain current for 1 x 1 um and 4 x 0.5 um devices at tt |

The corners are the ones signoff uses.

| Corner | Models | Supply | Temperature |
|---|---|---|---|
| tt | mos_tt, res and cap typical | 1.2 V | 27 C |
| slow | mos_ss, res and cap wcs | 1.14 V | 105 C |
| fast | mos_ff, res and cap bcs | 1.26 V | -40 C |

## gm/ID sweeps

Each device is 10 um wide with its body tied to the source and |VDS| = 0.6 V, and |VGS| is swept from 0.1 to 1.2 V in 25 mV steps. PMOS values are given as magnitudes. Source and drain areas follow the usual single-finger rule (ad = as = W x 0.34 um, pd = ps = 2 (W + 0.34 um)).

The currents, gm, gds and capacitances are the PSP operating-point values of the device inside the kit's subcircuit (for example `@n.xm0.nsg13_lv_nmos[gm]`). The gate capacitance is the intrinsic cgg plus the two overlap terms cgsol and cgdol, and fT = gm / (2 pi Cgg). This agrees with the model's own unity-gain figure fug.

As an example, a 100 uA NMOS tail at L = 0.5 um and gm/ID = 10 needs W = 100 / 10.3, about 9.7 um, at tt. At slow the same gm/ID gives only 5.75 uA/um, so a current-defined bias will move that device towards strong inversion rather than keep its gm/ID. The digest is a linear interpolation between sweep points, and the full tables should be used for anything finer.

## Inverter delay

Each chain has five inverters with Wn = 1 um and Wp = 2 um at one length. At fan-out 4 every inner node also drives three extra inverters whose outputs are left open. The input is a 250 MHz pulse with 30 ps edges, and we measure the third stage on the second period, when the edges it sees are shaped by two stages of the same chain. Delays are taken at half supply and edge times between 10 and 90 % of the supply.

## Mismatch

The Monte Carlo loads the `mos_tt_mismatch` section of the kit's low-voltage MOS corner library (cornerMOSlv.lib) in place of `mos_tt`, with the rest of the tt header unchanged. That section pulls in the kit's mismatch subcircuits, which draw `agauss` deviations of delvto, factuo, w and l for every instance that has `mm_ok=1` (the default). The VT coefficients in the kit are 3.9 mV um for NMOS and 2.2 mV um for PMOS.

The deck holds 50 instances of each device and size, so every instance gets its own draw from one netlist, and `.option seed=1` in the tt header makes the run repeat exactly. One more instance with `mm_ok=0` gives the nominal curve, and the samples are read at the VGS where that nominal device has gm/ID = 10 (|VDS| = 0.6 V). The table gives the spread of the operating-point vth, the relative spread of ID, and the spread of ID referred to the gate through the nominal gm. With 50 samples each standard deviation is uncertain by about 10 %.
