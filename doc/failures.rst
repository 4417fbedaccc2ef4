Design failures
===============

Each note gives what failed, why, and what was changed. Notes are kept when the fix is in,
so that the same trap is not walked into twice.

Bias: wide PMOS gave too little current
  A mirror meant to be 2.5:1 came out near 1:1. A single-finger sg13_lv_pmos wider than
  about 20 um barely gains current in the kit's model (at tt, VSG 0.73 V, L 4 um: 10 um
  gives 15.1 uA, 20 um 28.7 uA, 30 um 32.0 uA). The bias now uses 8 um units in parallel,
  and every wide device in the project is split into fingers of 10 um or less.

Bias: second operating point with a resistor across the core diode
  Taking the falling current from a resistor across the beta multiplier's NMOS diode gave a
  second state at 12 to 33 uA that the start-up path held, and the rise with temperature got
  worse. The falling current now comes from its own VGS-over-R branch biased from the core.

Bias: core PMOS in triode
  With 30 to 40 uA in the core, the small core PMOS pulled beta_p down to 0.24 to 0.4 V and
  the NMOS xmn2 went into triode, so the output moved 7% over supply at 105 C. The core
  resistor went from 5 to 8 kOhm, for about 15 uA a branch.

Bias: start-up kick
  A 1u/0.5u kick device overshot by 50% at tt and 120% at fast, and 1u/2u took 315 ns to
  reach 99%. The 1u/1u device is a compromise that still settles to 1% in about 0.37 us at
  tt and fast, against the plan's 0.3 us. This one is open.

Logic: the first gear slipped cycles
  With ki divided by 16 at each shift, the 64x gear's integral step (17 fine LSB a cycle) is
  larger than its proportional step (13.7 LSB). There the loop is set by its own limit cycle
  rather than by a linear detector gain, so keeping kp squared over ki constant does not keep
  it damped. In the unit test one case never left gear 0 in 2000 cycles with the phase
  swinging 13 ns, and in a model of the RTL arithmetic 42 of 200 random starts never reached
  the tracking gear. ki is now divided by 8 at each shift, with the tracking gear unchanged,
  and all 200 starts reach gear 3 within 321 cycles.

Logic: loop opened a cycle late
  Leaving preset mode changed the fine code one edge after the write, because the decision
  used the registered mode. It now uses the mode and power-down bits being written.

Measurement: repeated time stamps
  ngspice writes each breakpoint twice, so a strict check that time increases rejected every
  real loop file. The reader accepts equal stamps and fails only when time goes backwards.
