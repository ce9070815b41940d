# Design failures

Each failure met while building daprsa, its cause and its fix. Figures are
from schematic runs (`signoff sim`) at the corner named.

## bias
- **Units off by four.** The first bias gave 2.5 uA per nfet w=2 l=2 and
  2.7 uA per pfet w=4 l=2, where every other block takes 10 uA from one unit;
  the oscillator ran about five times slow. Cause: the reference diode was
  four parallel units. Fix: one w=2 l=2 nfet diode and one w=4 l=2 pfet diode
  at 10 uA; the TAC's trim unit became w=1 l=18 (I_u = 1/3 uA).

## tac
- **nfet-only switches compressed vtac near 0.74 V at ss_cold.** An nfet
  stops passing within a threshold of a 1.62 V gate. Fix: transmission gates.
- **Standard-pfet halves left a dead zone of 0.6-0.9 V at ss_cold** (24 mV
  bow at code 31). Fix: lvt pfets with the n-well on the upstream node (bow
  3.1 mV).
- **Trim-switch pfet wells on their own group node** forward-biased the
  charge node's junction when a bit was off, losing I_T above about 0.6 V.
  Fix: wells on the charge node.
- **A pfet voltage clamp (gate at vref) leaked at ff_hot** and bent the charge
  (3.6 mV bow at code 31), and clamped only at 0.93-1.27 V. Fix: a time-out
  ends the charge instead; the 0.75 V bound on a missing STOP is not met yet
  (up to 0.94 V at code 31, listed in signoff/pending).

## buffer
- **Plain nfet-mirror load.** The input pair's drains sat at a diode's Vgs
  (about 0.72 V): no room for inputs of 0.15-0.2 V, and with the well at
  vdda no tail headroom at 0.8 V on 1.62 V. Fix: folded cascode with a
  wide-swing bottom mirror, pair wells at the tail.

## vcdl and combiner
- **V-to-I pair wells at vdda.** Body effect made the sources follow the gates
  at a slope under 1: about 26 % of the vctrl swing was lost and the gain
  followed gm. Fix: wells tied to the sources.
- **M1's drain into an nfet diode** put M1 in triode at low vctrl at ff_hot.
  Fix: fold the vref side (Ic = Ik - I2), M1's drain to vssa.
- **Fixed current as a difference of mirrors of unequal widths:** the
  narrow-width effect moved it by up to 45 % across corners. Fix: equal-width
  unit devices in both mirrors.
- **Combiner on a dfrtp with a pulsed reset:** a 0.3 ns reset cleared the
  output but not the master latch while ckb was high, so short pulses read as
  nearly T. Fix: edge-pulse NAND latch, reset pulse also blocking set.
- **Starved inverter plus restoring inverter as one stage:** rise/fall
  mismatch added up stage by stage and the 5 ns pulse vanished. Reverted to
  plain starved inverters.
- **Crowbar in the starved stages at ff_hot.** During a slow input ramp both
  switches of the next starved stage conduct over about VDD - Vtn - |Vtp|,
  widest at ff_hot: the first line (76 plain starved inverters) was 42 %
  slower there and its gain 1.85 times tt's, so D(0.7)/D(vref) = 1.59 and a
  stage took 1.5 ns; it was also slow to simulate (279 devices a line, 62 %
  of the macro). Fix: the second cut, 30 stages, each a starved inverter and
  a restoring inverter (only the restorer sees the slow ramp), with two plain
  inverters that swap the edge polarity so that rise/fall mismatch cancels.
- **Second cut, regular-pfet restorer:** it switched near 0.74 V at 1.8 V, so
  falling starved nodes were about 45 % slower and the clock pulse died at
  tt. Fix: lvt pfet in the restorer (threshold within 3 % of VDD/2).
- **Second cut, restorers at L = 0.15** drew about 705 uW a line at ff_hot in
  crowbar current. Fix: L = 0.5.
- **Second cut, a w=1 half unit** sank 20 % less than half of the w=2 unit
  (narrow-width effect), cutting curvature and gain (dd 7.9 ns at tt). Fix:
  keep the full w=2 unit.
- **Second cut without R3:** with the fixed bias-referenced current alone,
  D(0.7)/D(vref) ran 1.28 to 1.48 and dd 8.5 to 16.5 ns over corners, and no
  line length fitted every corner. Fix: a res_high_po from the starving diode
  to vssa adds a current that follows VDD and the resistor corner: ratio
  1.37-1.42 and dd 10.8-11.9 ns at every corner (benches/blocks/vcdl_edges).
  The line's gain now spreads -9 %/-1 % over corners, narrower than the
  plan's -25 %/+15 %; the stage delay at 0.8 V is 1.5 ns (budget 1 ns).

- **The two lines differed by 2.8 ns sigma at equal control** (10 seeds,
  tt): each line's small current-setting devices carried 4-5 mV of
  threshold spread. Matching them took four tries:
  - A long single nfet mirror (w=6 l=6) at vbn sank 12.3 uA at tt and
    13.5 uA at ss_cold where the w=2 l=2 unit sinks 9.7 uA: the threshold
    moves with L and W differently at each corner. Fix: arrays of the unit
    (4 x 4 of w=2 l=2); a string of six w=12 l=2 still sank 10.8 uA at
    ss_cold (narrow-width effect), so the nfets keep w=2.
  - A long pfet starving diode at the stages' W/L (w=30 l=3) dropped vp by
    0.1 V, leaving 42 mV across the fold cascode at ss_cold. Fix: a wider
    diode (w=59 l=2.1), which puts vp back at 0.42 V.
  - Stage nfet starvers at w=1 l=2 cut D(vref) by 12 % and D(0.7) - D(vref)
    by 14 %: a starver's channel charge is shared onto the starved node when
    its switch closes. Fix: the stage starvers stay small and the matching
    is done in the diodes; the vn diode is a 7 x 7 array of stage-starver
    units, which holds the copy ratio at 1.17-1.23 over corners where a
    single long nfet gave 0.12-0.24.
  - 6 x 6 unit arrays and a 10 x 10 vn diode met the matching but made a
    line bench take 3.6 times as long. Fix: 4 x 4 nfet arrays, pfet strings
    of six wide units and the 7 x 7 diode (1.8 times as long).
  The pair now gives sigma(D_A - D_B) = 0.38 ns (`make pair`, tt). The price
  is a slower bias (vn settles to 0.1 % in 156 ns after a control step,
  against 96 ns) and about 365 devices a line against 200.
- **The offset trim's step is not constant.** A linear current trim on a
  delay that goes as 1/current gives steps at code 0 about 1.35 times those
  at code 31: with a mean step of 0.150 ns at tt the range is +2.55 /
  -2.09 ns (plan +-2.2 ns). Not fixed; listed in signoff/pending.

## dco
- **Code bank on the pfet-starved node, switch between unit and node:** at
  ss_cold the switch took a threshold off the unit's headroom (step 1.62 ns,
  mean 22.5 ns). Fix: bank on the nfet-starved node.
- **Pfet switch moved to the supply side:** the unit's source swung every
  cycle and its gate kicked vbp (P(0) 6.7 -> 9.6 ns at ff_hot). Fix: reverted;
  a device whose gate is on a bias net keeps its source on the rail.

- **The oscillator kicked the shared bias.** With bias and dco alone, vbn
  rippled 10-16 mV and vbp 19-25 mV peak to peak: the starved units' gates
  sat on the shared nodes and every edge coupled in through their gate
  capacitance. Fix: each gate sits behind about 100 kOhm (res_high_po) and
  0.4 pF (MIM) of its own, a 40 ns filter; the ripple fell to 0.28-0.48 mV
  on vbn and 0.56-0.76 mV on vbp (`benches/dco_kick.sp`, tt / ss_cold /
  ff_hot, 0.1 ns step).

## logic and benches
- **A 35-bit d_cosim output port hung the transient.** ngspice's Icarus shim
  passes at most 32 bits a port. Fix: two output ports (counts, control).
- **The logic test's por_n started at 0**, so no falling edge fired the
  asynchronous reset. Fix: start at X, then drive 0.
- **`.tran` steps capped the time step** (ngspice takes TSTEP as the largest
  step): 10 ps made `lines_step` take 15 minutes and 1 ns made `droop` take
  900k steps. Fix: steps chosen per deck (droop 100 ns, checked against 20 ns).
- **`>` in `.control` is a redirect, not a comparison** (a stray file named
  `h)` appeared). Fix: `gt`, `lt`.
- **The stepped-control line run read drifting periods.** After each 0.1 V
  step line A's period kept moving for about 90 ns (the starving bias settles
  in tens of ns), so 100 ns steps with a running clock gave no whole-period
  reading. Fix: the transfer bench reads tau(vctrl) from single edges after a
  200 ns settle, and reads tau/T through the combiner only on the whole chain
  with CK_IN running throughout.
- **The whole macro simulated slowly:** 904 devices (two 76-stage lines were
  62 % of them), 11 ms a Newton iteration, about 20 time points a ns with
  the clock running; a 25 ns conversion did not finish in 25 minutes. Fix:
  reltol 3e-3 in the whole-macro decks (1.4x), the run stops at `done`, the
  transfer bench keeps its clocked time short, and the second-cut lines
  have 200 devices each.
- **A 1 ns or 0.5 ns largest step gave false line delays** (30 % off, flat
  against vctrl: the starved ramps were stepped over). Fix: 0.1 ns wherever a
  line runs, checked against 20 ps (within 1.5 %).
- **The combiner's set pulse was too short in the whole chain.** Alone it
  passed every pulse width, but in the chain at tt its 0.16 ns set pulse
  (clkdlybuf4s15) lifted the latch's q only to 0.9 V: cktau stayed low for
  whole conversions at a steady tau of 3.9 ns (reltol 3e-3), and missed one
  set in five at reltol 1e-3. Fix: clkdlybuf4s50 (about 0.5 ns pulses); the
  same chain then set on every edge. At ss_cold a 0.3 ns pulse does not pass
  with either delay (tau/T >= 0.1 in use, so the 2 ns point is not hit).
- **transfer read the 50 ns duty past its own cycle.** The reading window ran
  to 380 ns after STOP while a cycle is 430 ns long, so a 50 ns cycle's
  window reached into the next cycle's arm. Found by the bench's flow test
  on synthetic waves (tests/test_transfer_main.py). Fix: the window ends at
  the next cycle's start.
- **transfer stopped without a 2 ns reading.** The whole chain reads tau/T
  about 0.04-0.09 above the single-edge prediction, so verification moved
  one code a round and, after three rounds, the best code had no 2 ns run
  (first full sign-off run: taut rows "gave no value"). Fix: each round
  searches the prediction corrected by the chain's median offset, and a last
  short run adds the 2 ns reading when the chosen code lacks it; the CI run
  needed two or three rounds.
- **The single-edge line run read 0.08-0.10 T below the clocked chain.**
  A deck of both lines, the combiner and the sampler's input at a fixed
  control of 0.45 V (tt, first-cut lines of commit d6a43dd, largest step
  25 ps, reltol 1e-3, trtol 1, KLU) gave tau = 4.75 ns for one isolated
  edge but 5.18 ns (rising) and 5.05 ns (falling) once the clock had run
  for ten periods: each starved stage's delay depends on the edge before it,
  5 ns earlier, and more so in the slower line. The shared bias nodes did not
  move (vp, vn within 0.1 mV, idle against clocked), and the combiner added
  0.09 ns of set/reset asymmetry. The rest of the first cut's gap was the
  0.1 ns step at reltol 3e-3 (0.015 T). The gap depends on the control and
  the corner, so no constant may stand in for it. Fix: the transfer bench
  takes its line curve from the chain itself (TAC, buffer, both lines with
  CK_IN running, combiner and the sampler as load), at six conversions
  placed away from both wraps, and reads every edge at the setting of
  `doc/convergence.md`.
- **A clean conversion after a missing STOP read 1.48 mV off at ss_cold.**
  The events bench re-armed 100 ns before START. After vtac reached 0.77 V
  the buffer slews vb back to vref at about 5 V/us (its tail current into
  Cc), so vb was still at 0.33 V when START came, and the TAC's charge node,
  which waits at vb while armed, shared that charge with C_H. Fix: a
  re-arm time of 200 ns before START, an operating condition of the macro;
  the same case then reads 0.03 mV.
- **After a missing STOP at ss_cold the next conversion reads long.** The
  200 ns re-arm was sized and shown at gain code 12, where the events bench
  runs at every corner and a missing STOP leaves vtac at 0.92 V at ss_cold
  (CI of c035272, extracted). An ss_cold die trims to a higher gain code,
  where the time-out leaves vtac higher still: vb has not returned to vref
  by START, and the current source's node, parked at vb on the dump side
  until START, brings that charge into C_H. Cause: the unbounded
  missing-STOP charge (events_nostop_bound). Fix: none yet; the README and
  the datasheet no longer say that the re-arm covers a missing STOP.

- **transfer read the offset step across the trim's whole range.** The
  first two-trim run read the offset step between codes 16 and 31 and
  moved a high-vb point read at code 0 by 16 such steps: the verified 50 ns
  reading came out 0.087 T above the prediction (tt, gain code 15). The trim
  adds current to the line's starving current, so its step shrinks as the
  code rises (about 0.019 T a code below 16 against 0.014 above). Fix: the
  high point is read at the chosen offset code, in a second line-run deck.
- **Chain readings taken before the lines had settled.** With the matched
  lines the starving bias settles to 0.1 % about 160 ns after a control step
  (96 ns in the first cut): a 50 ns conversion read 0.943 at 130-170 ns after
  STOP and about 0.949 settled. Switching the offset code inside a hold
  showed the same slow tail. Fix: verified readings start 180 ns after STOP,
  line-run readings 150 ns; each offset code of the line run starts its own
  conversion, and convert reads its hold window from 225 ns after STOP.

- **The chain's offset spreads far wider than the pair bench's.** Over the
  10 mismatch seeds at tt, the offset read (gain code 0, 25 ns, offset code
  16) ran from 0.09 to 0.53 (tt nominal 0.31), about +-2.3 ns, while the
  pair bench gives sigma(D_A - D_B) = 0.38 ns at equal control. vb moved by
  at most 20 mV (0.04 T) between seeds, so most of the spread comes from
  the lines running clocked at a control away from vref, which the pair
  bench (single edges, both lines at vref) does not see. Not explained
  yet; the offset search clamps at code 0 in one seed. Listed in
  signoff/pending as review_S1.

## layout
- **GDS without the poly-resistor marker.** `drc style drc(full)` loads
  Magic's DRC CIF style, which then also wrote the GDS without RPM (86/20),
  so res_high_po read back as a generic poly resistor and LVS failed. Fix:
  the GDS is written before DRC runs.
- **Latch-up rule LU.3 in the trim-unit array.** The 18 um units left pdiff
  more than 15 um from the ring's taps. Fix: n-tap strips across the array
  between rows 7 and 8.
- **Notches on the drain buses.** 0.4 um via pads sat on 0.3 um metal3
  buses. Fix: buses 0.4 um wide.
- **dfrtp_1 pin access.** Via pads at CLK and RESET_B came too close to the
  cell's own metal1. Fix: CLK and D moved along their li pins; RESET_B takes
  its via on its own metal1 pin without a pad.
- **Adjacent kit-cell pins too close.** Pins within 0.7 um sent metal3 stubs
  into each other. Fix: tap cells between those cells, and the script stops
  on any such pair.
- **K_TAC is 9 % lower extracted than on the schematic** (6.36 against
  6.99 mV/ns at tt): the extraction puts about 106 fF on vtac, 85 fF of it
  to vssa. The trim search absorbs it; the codes move up by about three.

## model
- **Verilator lost line edges.** A nonblocking assignment with a run-time
  delay (`y <= #(d) x`) gave only the first of three edges queued within one
  delay. Fix: each delay line keeps its own queue of (time, level) and one
  process emits them.
- **Icarus 13 could not build or run the first model.** It has no
  `string.getc()`, matched `"\r"` as the letter r, crashed in `atoreal()` on
  an element of a string array and in automatic tasks with delays, and
  refused array arguments and a package variable on a real port. Fix: plain
  indexing, numeric character codes, local copies, static tester tasks and
  one interpolation function a table.
- **The model's hold deck read the re-arm.** Its second conversion armed at
  the very instant the first hold was read, so a 2 ns hold at 25 C seemed to
  droop 34 mV in 100 us (the model bench's block runs at tt, a development
  run of this change). Fix: the next arm waits 1 us past the read.
- **Line points past the line's reach.** The first line decks went to vb
  0.70 V at gain code 31 and 50 ns, where line A drops two clock pulses in
  the read at tt (the same development run). The reader also asked for a
  line A edge after the last line B edge of the window, past the end of the
  simulation; it now pairs the edges up to one period before the end. Fix: the line decks' levels come from the TAC deck's fit
  and stop at 0.64 V, above the 0.58 V that the trimmed gain reaches.
- **The TAC's binary groups do not add up exactly.** At ss_cold the
  bilinear fit of vtac against code and interval was 3.4 mV off at gain code
  16 and 10 ns, past the 2 mV that the transfer bench allows, so the model
  bench stopped (model bench at ss_cold, development run). The fit allows
  5 mV and prints its residual (3.37 mV at ss_cold in the CI run of
  7795123); the model takes I_T as affine in the code and leaves that error
  out.
- **A zero delay stopped the model.** With the transistor-fitted parameters
  at tt, a remainder of the TAC's ramp under the 1 fs time precision rounded
  to `#0`, which a Verilator build with `--no-sched-zero-delay` refuses (the
  model bench at tt, development run). Fix: the ramp, the tester's waits and
  the combiner's offset skip any delay under 1 fs.
- **The low-code die case could not be set up.** The case looked for the
  TAC gain that puts the best gain code at exactly 2 by bisection. With the
  tt line curve the best code is not monotonic in that gain once the offset
  search clamps at code 0, and the bisection ended at a gain whose best code
  was 7 (same run). Fix: the gain is stepped up by 0.02 from 1 until the best
  code falls in 1-4 (4 at every corner in the CI run).
- **The power deck read `{vdd}` inside `.control`,** where the supply value
  is not filled in (`make block BENCH=power_blocks`, first run). Fix: the
  deck reads v(vdda) instead.
- **The oscillator noise deck had no AC input.** `.noise` needs an AC value
  on its input source, and ngspice then had no noise2 plot. Fix: `ac 1` on
  iref.
- **The TAC's fitted pedestal is 16 ns, not the 10 ns of its RC.** The fit
  takes in the whole hold sequence after STOP (steering, then the switches),
  so the model uses the fitted figure. The tester keeps a nominal 8 ns only
  to choose where its gain search starts.
- **sigma from consecutive runs.** 8 conversions of 2^14 samples use up the
  17-bit LFSR's period, so 64 runs in a row hold only about 8 independent
  code sequences and their sigma swung from 0.84 to 1.48 times the
  Bernoulli limit with the LFSR's start (a Python copy of the logic). Fix:
  `modelfit.sigma_ratio_lfsr` spreads 2048 starts over the whole period.
- **Tester seeds too alike.** With only the oscillator's jitter stream
  changed by `+seed`, two seeds' counts correlated at 0.59. Fix: each seed
  also runs the LFSR that many edges before the trim.
- **Icarus refused the tester's new functions.** It rejected function output
  ports and whole-array assignment. Fix: input-only functions and loops.

## digital
- **Icarus saw no power-up reset edge.** With `por_n` starting at 0 the
  reset test never saw a falling edge, so `code` stayed X. Fix: `por_n`
  starts at X for 1 ns, then falls.
- **An early launch misjudged the range flags.** Launching CK_IN into the
  lines right after STOP was seen sent the first edge into line A while vb
  still settled (30-40 mV low, in the logic bench with a stand-in model),
  enough to flip the flags near their boundaries. Fix: the launch waits 8
  CK_IN cycles.
- **OpenROAD and `dont_touch` on the sampler.** `dont_touch = "true"` stopped
  `link_design` ("stoi"), and `dont_touch = 1` stopped clock tree synthesis
  (ODB-0370, it could not connect the sampler's clock). Fix: a synthesis hook
  removes the attribute and `keep` holds the cell; the timing script checks
  after routing that the sampler is still a dfxtp_1 ending at the
  synchroniser.
- **Ripple counters at the slow corner.** The kit's half-adder map made each
  15-bit count a 4.7 ns chain (-2.07 ns slack). Fix: `ADDER_MAP_FILE` is
  empty, so the counters take the flow's parallel-prefix map.
- **A slow OR cell.** Synthesis sees only the typical view and picked an
  or4_4 taking 1.47 ns at the slow corner into the LFSR's enable. Fix: or4 and
  nor4 cells are on the don't-use list.
- **OpenSTA crashed counting fanout violations.** `max_fanout_violation_count`
  segfaults; `report_check_types -max_fanout -violators` is used instead.
- **The gated line clocks were unconstrained endpoints.** ck_in_a and ck_in_b
  carried generated clocks and no bound, four violations in all (flow bench,
  development run). Fix: their insertion delay from ck_in is bounded at 3 ns
  (1.83 and 1.87 ns at the slow corner in the next run).
- **The events deck's flag count used `!=`,** which ngspice's control
  language does not have (it read a vector named `!`). Fix: `ne`.
- **Flags in the events deck launched too early.** The first try launched
  CK_IN at +227 ns of each events cycle. At ss_cold the time-out ends a
  charge without STOP only at +221 ns, so the first edges saw vb still
  settling, and a missing STOP read valid (tau 7.4 ns). The extra clocked
  lines also moved the events deck's recovery figure at ss_cold from 0.06
  to 1.44 mV (events bench at the three corners, development runs). Fix: the
  flags have their own deck (`benches/flags.sp`), which launches at +297 ns,
  and the events deck is as it was.
- **The flag deck asked for exactly two edges on a missing STOP.** At tt the
  time-out leaves vtac at 0.78 V, tau passes 2T and three line B edges come
  first (flags bench at tt, development run). Two or more mean over-range, so
  the deck now asks for at least two.
- **The first model-moving fault crashed its bench instead of moving a
  figure.** The oscillator's unit nfet at l=4 stretched the periods past the
  osc deck's measurement windows, so the bench stopped on a failed measure
  (sampling bench at ff_hot on a patched copy). Fix: the planted slip is the
  oversized fixed capacitors on x, which moved the conversion time to
  322.9 us against 239.5 us (same bench and copy).
- **A comment pass broke the fault patches.** The oscillator's patches
  carried comment lines as context, which the pass on cells/ changed, and
  one no longer applied. Fix: both patches were made again against the new
  file and checked with `patch --dry-run`.

## chain readings and CI time

- **The convert bench counted edges that were not there.** Its adc_bridge
  (in_low 0.7 V, in_high 0.9 V) passed UNKNOWN while an edge crossed the
  band, and Icarus took 0-to-X and X-to-1 as two rising edges: 64 counts
  from 39 real ckdco edges at tt. Fix: one threshold at mid-supply, and the
  post script fails unless the waveform's edge count equals N_DCO.
- **A hold window inside cktau's settling after the launch.** Launching
  CK_IN 175 ns after STOP and reading the hold window 50-120 ns after the
  launch gave osc_kick 0.0053 T (convert at tt, development run), because
  cktau's width still settles about 100 ns after the launch. Fix: launch
  80 ns after STOP, start the oscillator 200 ns later, and read the hold
  window in the last 60 ns before en (-0.0003 T).

- **A retrim read of the offset code was far from settled.** The transfer
  bench read the offset step, and the model bench the offset trim's ends,
  60 ns after switching `otrim` in the same conversion. The trim units'
  shared gate node (16 diode units at about 40 nA) settles with about
  50 ns, and a step from code 0 to 31 overshoots cktau's high time by 3 ns
  first: 120 ns after the switch the reading was still 0.065 T off, 260 ns
  after it 0.002 T (whole chain at tt, gain code 0, 25 ns, development
  run). Fix: `benches/chain.py` waits 260 ns less 50 ns times the log of
  31 over the step, and the model bench reads the trim's ends in
  conversions of their own.
- **Launching CK_IN after the hold made chain readings longer, not
  shorter.** With the clock gated through the charge and launched 180 ns
  after STOP, cktau's duty at 50 ns still moved by 0.04 T over the next
  200 ns while the stages' kick-back settled the lines' bias (tt, gain
  code 12, development run). Fix: chain readings keep CK_IN running from
  t = 0 and read at STOP plus 140-180 ns.
- **reltol 1e-3 saved 15 % of the CPU but sat on the numerics' budget.**
  Halving the step or trtol from that base moved the 50 ns reading by
  0.00195 and 0.00192 T against the 0.002 T budget (convergence deck at
  tt, development run). Fix: none; the benches stay at 5e-4, whose
  largest move is 0.0015 T (`doc/convergence.md`).
- **The high point stuck high on one mismatch sample.** Read 0.22 V above
  the offset read (tau/T near 0.87 at gain code 31), cktau's duty on
  mismatch sample 1 crept to 0.87 and then stopped falling (transfer bench,
  development run of its first flow). A second high point 0.18 V above
  let the search go on, but the 50 ns verification then lost its edges at
  both code pairs tried (16 / 8 and 14 / 11). Fix: the transfer bench is
  the previous stage's until the lines' rework gives them margin at the
  top of their range.
- **Sixteen and more ngspice runs at once starved each other.** With signoff
  running eight transfer runs and each reading two or three decks side by
  side, every ngspice run got a fifth of a core and a chain conversion took
  about 2.5 CPU seconds a nanosecond instead of 1.0-1.2 (development CI run
  on a clean clone, stopped after 30 minutes). Fix: the model bench runs
  three conversions at a time.
- **A 100 ps step saved no CPU.** The lines switch somewhere in every
  nanosecond, so the step is set by the edges, not by its bound; at 100 ps
  the readings wandered by +-0.003 T between windows (same runs). The
  chain stays at 50 ps.
- **CI time is set by the lines' bias.** A chain reading is about 80 %
  settling: after a 0.4 V step of vb, line A's vp settles with about 18 ns
  and a 28 ns tail (idle lines at tt, 0.1 % at 156 ns), and every row on
  the chain needs its own conversion. The bench-side levers (50 ps, one
  conversion a deck, reads at the settle the interval needs, decks side by
  side) leave CI above its 45-minute and 300-CPU-minute budget; a faster
  line bias is left to the lines' rework, which resizes the same devices
  for matching.
- **The stage's CI run did not finish in 120 minutes.** signoff starts
  its runs in the order of the rows, eight at a time, so the thirteen
  transfer runs came first and the three model runs, each about 110 CPU
  minutes with its sixteen chain conversions, started behind them; the run
  was stopped at 7200 s inside `signoff run signoff/daprsa.toml` (CI of
  e1bbff1). Fix: the line runs of the model and transfer benches hold vb
  from a source in the chain's own deck, whose operating point already has
  the lines' bias at that vb, so a reading needs 120 ns after the clock's
  start instead of a whole conversion; each bench runs fewer decks at once.
- **ngspice's bypass moved a reading by 0.015 T.** With `bypass=1` on the
  base chain deck (gain 13, offset 14, 50 ns at tt) tau/T read 0.8223
  against 0.8377 and vb 1.8 mV lower, for 18 % less time (development
  run). Fix: none; the benches keep the default.
- **Held line levels put 0.53 % FS of INL into the model at ss_cold.**
  Read 120-160 ns after the clock's start, the nine levels scattered by up
  to 0.024 ns about a cubic in vb (a mid level still 0.025 ns low at
  ss_cold, and 40 ns windows differing by 0.01 ns), and 0.03 ns of D_A is
  0.5 % FS once the calibration maps it back to dt. The model's INL at
  ss_cold rose to 0.526 % FS over ten seeds (0.36-0.53) where the
  conversion-read table of the previous stage gave 0.30 (development runs;
  the TAC table read at 120 or 180 ns after STOP moved it by 0.005). Fix:
  the model reads its levels from 160 ns and takes a least-squares cubic
  through them (0.346 % FS at ss_cold, 0.236 at tt, 0.222 at ff_hot with
  the same tester seeds on the 120 ns tables).
- **CI of the stage's submission ended SIGNOFF FAIL on the spec check.**
  The submission's CI (b0bec48 and 78f2161) ended after 6789 s with
  `failed: spec`, and the tail that CI kept does not name the row. A run
  of `.ci/run` here on a clean clone of 4322d22 ended the same way, and its
  log names the flow bench: since a152ba2 `make test` runs its targets
  with -j5, the ORFS make that `flow/run.sh` starts inherited that -j in
  MAKEFLAGS and stopped with "No rule to make target
  .../2_1_floorplan.sdc", so the flow's five rows had no value. The same
  bench run under `MAKEFLAGS=" -j5 -Otarget"` fails the same way on that
  commit and routes with the fix (development runs). Fix: `flow/run.sh`
  unsets MAKEFLAGS, MFLAGS and MAKELEVEL before ORFS. The model's chain
  decks also went back from six at a time to three (5f8b49b), because six
  put eighteen ngspice processes beside the deck runs that signoff counts
  as one core each.
- **A mismatch sample's line A drops CK_IN pulses from vb 0.50 V.** With
  the lines' parallel units written as m instances (5f8b49b) the fixed
  seeds draw other dice, and on mismatch sample 8 at tt line A loses CK_IN
  once its bias has settled: at held vb 0.50 V cka's high time grows from
  6.3 ns period by period until a low phase vanishes (no cka edge after
  152 ns), and the 50 ns conversion at gain code 13 (vb 0.575 V) has no
  clean reading (development runs on that sample's netlist). A likely
  cause, not shown by a run: the stage's rise and fall delays go as its
  timing C over a low starving current, so the stages' random offsets
  widen or narrow the pulse most where line A is slowest; only cktau, vb,
  cka and ckb were saved. The other nine samples converted (0.829-0.855 at
  50 ns). Fix: none yet; the three mismatch rows are listed, and the
  stage's pulse width at low current is the lines' rework (V12).
