# Design failures

Each entry is a circuit, bench or loop that did not work when first run, with its cause and the fix.
All runs are schematic simulations in ngspice at tt unless an entry names another corner.

## Loop closure

The loop was first closed with every block replaced by a behavioural stand-in (benches/behavioural/),
then the blocks were swapped for their transistors one at a time.

The swaps that locked at once, all at tt with `benches/loop.py --behavioural ...`:

| Blocks on transistors | settle_cycles | hold_cycles | Final phase error | CPU |
|---|---|---|---|---|
| none (all stand-ins) | 10 | 55 | −6.5 ps | 16 s |
| PFD | 10 | 55 | −0.9 ps | 27 min |
| all but the oscillator | 17 | 48 | −25.6 ps | 40 min |
| all | 14 | 51 | −30.7 ps | 49.5 min |

- **Transistor PFD swapped in (loop locked).** The loop settled in 10 cycles as with the stand-in, but the
  run took 27 CPU-minutes against 15 s. About 200 PSP devices of the detector cost 2.5 ms per Newton
  iteration. No fix in this revision. The device count of every block now sets the loop's CPU time.
- **Dividers, pump, filter, bias and buffer swapped in (first try stalled).** The ÷2 latch sat balanced for
  18 ns and the ÷30 period read from the open-loop run was wrong, so the preset search wandered. The bench
  now tips the latch and the converter's keepers with .ic, and refuses an open-loop run whose feedback
  periods differ by more than 1 %.
- **Same swap, second try (vctrl fell 100 mV in 30 ns with the pump disabled).** The run had started with
  `uic`, so every node not named in .ic started at 0 V, and a 14 A spike at t = 0 knocked vctrl down. The
  runs now start from the operating point with the .ic values held, and the tank is started by a 50 ps
  current kick.
- **Same swap, third try (vctrl still fell with the pump disabled).** The detector ran during the open-loop
  runs. Its pulses closed the pump's steering switches onto the idle source and sink nodes (0.2 V and 0 V,
  since the disabled sources let them float), and the charge they shared pulled vctrl down each cycle. The
  detector is now held in reset whenever the pump is disabled, in the bench and as a rule for the
  sequencer.

- **Open-loop preset read 2 to 3 MHz fast.** The closed loop settled with vctrl 8 mV above its preset.
  The settled state left the varactor gate bias a few mV short, and the floating gate and channel feed
  nodes jump by 3 to 8 mV when the swing starts, then relax over about 40 ns, so the oscillator slowed by
  3.4 MHz over the first 200 ns of every run. The detector and pump were not the source. A 160 ns soak run
  now gives the slow nodes' settled means and each feed node's jump, and runs start each feed node at its
  mean less its jump (0.2 MHz drift over 27 ns at tt, against 3.3 MHz).
- **First soak fix did not hold at ss.** The jump was read over a 0.7 ns window, not a whole number of tank
  cycles, and the feed nodes carry the swing, so the mean was several mV off. Means are now taken between
  rising zero crossings of the tank.
- **Fitted-oscillator run stopped on its waveform.** wrdata prints time to seven digits, and steps cut
  short at the model's edges late in a 320 ns run shared a stamp, which the edge finder refused. The bench
  drops repeated stamps and still refuses a time that goes back.
- **Ten-cycle check ended early.** It ended half a period after its last reference edge, before the sample
  of vctrl that closes the second half. It now ends a period after it.

- **Model faster than the transistor loop (model_agreement, not met).** The transistor record of the 100 ps
  step decays with no undershoot, while the model crosses zero near cycle 10, because the model takes the
  detector-and-pump gain with vctrl held (about 0.91 Icp) and the pump gives about 0.6 to 0.67 Icp with its
  output free (see the free-output gain under the pump). Three runs of the whole transistor loop at tt, each
  compared with the model by the bench:
  1. R1 7.5 kΩ, C1 32 pF, 64 cycles: 55.7 % (settle 15, hold 50).
  2. R1 5.625 kΩ, C1 48 pF, 5 kΩ channel feeds, 48 cycles: 54.4 % (settle 15, hold 34).
  3. The same with the pump's switch edges aligned and dummy switches, 48 cycles: 31.1 % (settle 17,
     hold 32). About its own final value the transistor record keeps 55 % of the step at cycle 9 and the
     model 25 %.
  The next step is a pump whose gain does not depend on C2, or a model that takes the output-free gain,
  which would put the bandwidth near 3 MHz at tt and below it at ff.

- **Model agreement at tt after the free gain (42.8 %).** With the model on the pump's free gain, the
  split runs at ss and ff agree within 7.5 and 5.0 %, but the whole transistor loop at tt gave 42.8 %
  (CI run of commit 10bc506). The whole-loop deck placed its reference edges 15 ps late against the
  feedback, because the edge placement took the source's delay less half its 30 ps rise while a PWL
  edge crosses mid-supply half a rise after its listed time, so the transistors answered a step of about
  85 ps and the model 100 ps. The ten-cycle check at ss shows the same bias (mean errors +30 and −70 ps
  for ±50 ps, and +43 and −64 ps once mended). The placement now takes the whole delay of the open run's first crossing, and `make lock`
  at tt gives 17.0 % with settle and hold 13 and 28. What remains is the model's faster start against
  the transistors' slower tail, which points at a part of the oscillator's answer to vctrl that arrives
  after the tuning runs' read window.

## Oscillator

- **No start, tail collapsed.** The first 20 µm pair with vb guessed at 0.65 V pulled vcs to 0.06 V, so the
  tail left saturation and the tank never started. vb now comes from the secant search, and a 30 ps
  current kick across the tank starts each run.
- **Amplitude stuck near class-B (0.19 to 0.24 V at 2 mA).** The loaded tank's Rp is 340 to 390 Ω, not
  415 Ω, and a narrow pair keeps both sides conducting. A wider pair and 2.4 mA of tail give 0.32 V. The
  planned 0.40 V is not reachable within about 3 mW.
- **Weak class-C at ss (0.145 V with a 64 µm pair).** Lower mobility at 125 °C widened the conduction
  angle. A 128 µm pair and 1 pF of gate coupling give 0.205 V.
- **Irregular bank steps (43 to 86 MHz).** The 80 kΩ rppd bias resistors of the bank added about 7 fF each,
  which does not scale with the bit's weight. Minimum pull devices driven by the bit itself replaced them,
  and the steps run monotonically from 44 to 63 MHz.
- **Varactor Q of 4 to 6.** The kit's rfmode=1 card carries a fixed 40 Ω gate resistance per instance, so
  the varactor is split into unit instances.
- **Kvco dome of ±20 %.** Varactors tied to one side see only about 0.23 V of swing, and offset sections
  would have needed a gate bias above vdd. Coupling each varactor across the tank flattened Kvco to about
  ±7 % over 0.38 to 0.82 V.
- **Short tuning runs read 2.6 MHz high.** The varactor gate bias drifts about 5 mV with a 30 ns time
  constant once the tank swings, so it is now one of the settled nodes.
- **Secant overshoot at ss.** The drift of vb bends sharply where the class-C amplitude collapses, and the
  kicked amplitude decaying during a run distorted the reading. The search now uses false position once
  the root is bracketed, scales the kick to the previous run's amplitude and predicts the other slow nodes
  at the new vb.
- **Slow dynamic-bias start.** The first amplifier slewed vb at 0.13 V/µs at ss, so oscillation began only
  at 3.4 µs. Split-tail degeneration and the wider pair moved the start to 1.7 µs.
- **Drift runs not settled at ff after three secant runs.** vb still moved about 0.1 V/µs and vcs sat at
  0.19 to 0.27 V instead of 0.30 V. The drift bench settles over five runs, which moved its frequencies by
  up to 1.7 MHz. The tuning bench still uses three, so its ff figures may carry a similar error.

- **Reach short on one side at ss and ff.** Band 15 reached 57.7 MHz below vmid at ss and every band about
  61 MHz above it at ff, against about 80 MHz needed after band search and a temperature move. The vctrl
  window is fixed at 0.3 to 0.9 V while vmid is vdd/2, so only 0.27 V lies below vmid at ss and above it at
  ff, and the threshold replica held vgv − vmid at 0.52 to 0.53 V at every paired corner while the balance
  point of the tuning curve moves with the swing. The varactor was widened from 5.6 to 8.6 µm and its gate
  bias now comes from a silicided top resistor into a weak-inversion replica, which lowers vgv when hot and
  raises it when cold. Kvco rose by about 31 % at every corner.
- **Moving vgv did not widen the reach at ff.** Raising vgv by 10 mV at ff added 0.2 MHz of up reach,
  because the 0.44 V swing there makes the tuning curve nearly straight over the window. Only a wider
  varactor helped (8.0 to 8.6 µm added 3.5 MHz).
- **Temperature drift doubled with the tracking varactor bias.** The resistor that centres the tuning curve
  also moves vgv with temperature, so the drift at a fixed band and vctrl grew from 7.8 to 14.5 MHz at tt
  (16.0 MHz at ss). The reach requirement grew with it, and the wider varactor covers it.
- **Settled state accepted after a fixed three runs.** The secant search stopped after three runs whatever
  the residual, and at ff this left the figures up to 1.7 MHz off. The search now ends only when the last
  run is within 0.5 MHz of the settled frequency and fails after six runs otherwise (eight in the drift
  bench).
- **Phase noise over the limit, first attempt (committed core).** The first vco_noise runs gave
  −102.5 dBc/Hz at 1 MHz at tt and −99.6 at ss, 10 to 13 dB above Leeson's estimate for the same tank. The
  varactor gate bias node had no capacitor, so the flicker of the minimum-size threshold replica
  (−104.8 dBc/Hz alone at tt) and the noise of its 40 kΩ pull-up reached all four varactor gates.
- **Phase noise, second attempt (64 µm replica, 4.5 kΩ silicided pull-up).** tt reached −105.7 and ss
  −102.75 dBc/Hz. The eight 20 kΩ varactor feeds then gave −105.7 dBc/Hz together at ss, where Kvco is
  479 MHz/V, and the 150 kΩ tail filter resistor −111.8 at tt through the tail current.
- **Phase noise, third attempt (5 kΩ channel feeds).** The four channel-side feeds were cut from 20 to 5 kΩ,
  which also removes most of the varactors' lag in the loop. ss reached −103.2 dBc/Hz, still 2.8 dB over the
  limit, with the gate-side feeds, the varactor pull-up and the tail filter resistor left as the largest
  sources. The row stays open with this figure.
- **Slow sources under-counted by the kick ISF.** The ISF is read 1.0 to 1.6 ns after each kick, while
  the tail current's effect on the amplitude reaches the frequency through the varactor nodes after that
  window. Settled runs with ±0.1 mA drawn from vcs give 42.7 MHz/mA at tt and 38.5 at ss against 22.6 and
  20.4 MHz/mA from the ISF (schematic). The bench now converts the tail and the varactor bias by their
  static pushing from settled runs either side, and counts each device by the pushed or the ISF terms,
  whichever is larger.
- **vb pushing bent past the linearity guard.** ±0.3 µA into vb moved vb by about ±67 mV, and the two
  one-sided slopes (−29.5 and −44.7 MHz/V) parted by 34 %, while a step small enough to stay straight moves
  the tank less than the settled search resolves. vb stays on the ISF terms, and its group is 1 to 4 % of
  the noise at 1 MHz.
- **Phase noise at ss with the filters, on the schematic.** With the 20 pF tail filter, the filtered
  varactor bias and 5 kΩ gate feeds, ss gave −105.0 dBc/Hz (schematic) and −106.85 on the extracted core
  and bank, on a swing of 0.195 V, with the feeds and pair-gate resistors 37 % and the pair 26 %. The white
  and FM terms scale with the swing, which the next entry raises.
- **Not class-C at ss (tail reference from the V/R branch).** Conduction was 245° at ss, 193° at tt and
  170° at ff, with 0.179, 0.282 and 0.397 V single-ended (tuning bench, schematic). The V/R current falls
  by 16 % at ss and rises by 18 % at ff, and the coil loses most at ss (125 °C), so the swing spreads 2.2
  times over the corners.
- **Tail reference from the constant-gm core (reverted).** 5.5 units of the constant-gm current, which
  rises by 15 % at ss and falls by 4 % at ff, gave 0.307, 0.309 and 0.324 V single-ended at tt, ss and
  ff on the extracted core and bank, for 0.23 and 1.08 mW more at tt and ss, and −109.4, −110.3 and
  −107.6 dBc/Hz at 1 MHz (CI run of commit 26033be). The conduction stayed at 183°, 195° and 174°,
  because at the same average current 150° needs about 1.6 to 2 times the gate swing or the pair's
  width. The smaller swing at ff also bent the tuning curve below vmid: Kvco at the low end of the lock
  range fell to 111 MHz/V at ff and the loop bandwidth to 1.11 MHz, and every corner missed 3 MHz (2.84
  at tt, 2.74 at ss). The tail went back to the V/R current, and class-C stays open (class_c).
- **Class-C by the swing: the coil, the tail and the varactor traded against the conduction (reverted).**
  A 2.0 nH coil at Q 11 in place of 1.0 nH raised the tank's Rp at the settle code from 319 to about
  600 Ω, with the tail reference on the constant-gm gate line, the tank capacitance and bank scaled
  down and the tail grown with the band code by segments on b1 to b3 (commit 56bf0ce). Variants at ss (tuning bench, schematic, run outside CI;
  conduction and swing at the settle code, reach the least over every band):

  | Variant | Pair | Tail | Varactor | Conduction | Swing | Reach below vmid | Tail margin |
  |---|---|---|---|---|---|---|---|
  | J | 128 µm | 176 µm | 8.1 µm, 4 fingers | 162.7° | 0.51 V | 73 MHz | |
  | R | 128 µm | 176 µm | 10.42 µm, 5 fingers | 176.9° | 0.484 V | 111.1 MHz | −7.2 mV |
  | S | 128 µm | 176 µm | 9.3 µm, 4 fingers | 167.9° | 0.505 V | 87.8 MHz | −7.6 mV |
  | P | 128 µm | 264 µm | 10.42 µm | 183.2° | 0.500 V | | |
  | Q | 160 µm | 264 µm | 10.42 µm | 195.0° | 0.463 V | | |
  | N | 96 µm | 264 µm | 10.42 µm | 171.5° | 0.526 V | 110.9 MHz | +17.6 mV |
  | U1 | 80 µm | 264 µm | 10.42 µm | 169.3° | 0.533 V | 108.6 MHz | +17.0 mV |
  | U2 | 96 µm | 264 µm | 9.3 µm | 163.4° | 0.547 V | 87.4 MHz | +17.2 mV |
  | V | 96 µm | 264 µm | 9.9 µm, 5 fingers | 167.8° | 0.535 V | 100.3 MHz | +17.4 mV |

  A wider pair conducts longer at the same tail, about 12° for each 32 µm, and so does a wider
  varactor, about 8° from 9.3 to 10.42 µm, while the reach after calibration needs the width. The
  176 µm tail sat inside its knee at ss (negative margin), and 264 µm holds it 17 mV off.
- **The drawn core lost a quarter of the reach and swung widest on band 15 at ff.** V drawn and
  extracted conducted for 152.0°, 158.4° and 146.9° at tt, ss and ff, narrower than its schematic, but
  its reach below vmid fell to 74.2 MHz at ss (82.1 MHz needed) and band 15 at vctrl 0.9 V put 1.686 V
  across the pair at ff, because the binary band segments over-compensated the drawn tank there (0.556
  V single-ended on band 15 against 0.522 V at the settle code). The last sizing widened the varactors to
  10.45 µm and their coupling capacitors to 9.9 µm, narrowed the fixed capacitors to 9.9 µm to hold
  band 7 near 6 GHz, and stepped the tail by 16, 32 and 56 µm. Drawn and extracted it conducted for
  156.0°, 161.9° and 151.5°, swung 0.483, 0.511 and 0.496 V, reached 88.2 MHz below vmid at ss and
  peaked at 1.592 V at ff (tuning bench, run outside CI).
- **The constant-gm tail reference held the swing over the corners only through their temperatures.**
  With the last sizing on the constant-gm current, the model bench at ss (run outside CI, extracted core
  and bank) measured 55.5 MHz of drift between −40 and 125 °C at vmid (the drift bench gave a temperature part
  of 16.0 MHz at ss on the V/R tail of the 1 nH core), so the lock range ran from vctrl 0.30 to
  0.886 V, where the pump's free gain is 0.72 and 0.58 of the held gain, and the bandwidth there fell
  to 2.91 and 2.16 MHz. The noise bench's two one-sided tail pushings at ss differed by 29.3 % with a
  0.1 mA step and 27.6 % with 0.05 mA, past its 20 % bound, so it gave no phase noise there. The swing at ss halves from 0.490 V at
  125 °C to 0.252 V at −40 °C (schematic), because the constant-gm current scales with 1/mobility, about
  2.2 times over the temperature range. It rises 15 % at ss and falls 4 % at ff only because ss is hot
  and ff cold. The varactor bias did not move this drift: a polysilicon pull-up in place of the silicided
  one gave 63.3 against 76.1 MHz (ss, schematic), a replica of 16 or 4 µm 64.7 and 65.9 MHz, and vgv
  72 mV higher or lower 63.6 to 77.9 MHz. The corners need about 11 % more tail current at ss and 5.5 %
  less at ff than at tt, which no open-loop reference flat in temperature gives (the V/R current goes
  the other way by 16 and 18 %), so class-C at ss with the device limit at ff and a flat swing over
  temperature needs an amplitude loop on the tail, which is not built.
- **A V/R tail on the class-C core, and a swing limiter on the tail reference (not kept).** The last sizing
  on 64 µA of V/R current, sized for the device limit at ff, swung 0.297 V at ss with 189° of conduction,
  and Kvco there rose to 579 MHz/V (tuning bench, extracted core and bank, run outside CI). On 100 µA of
  V/R current the settled swing was 0.650, 0.494 and 0.784 V at tt, ss and ff. Two NMOS rectifiers on
  the tank, AC-coupled through 60 fF with their gates held at vss and their drains on the tail reference,
  cut that to 0.608, 0.478 and 0.532 V (settled runs on the extracted core and bank, run outside CI),
  because their onset follows the threshold, which is lowest at ff and highest at tt. Wider rectifiers
  (16 and 24 µm, 96 to 120 fF) failed at ff: the search either moved vb by 0.14 V/µs after six runs or
  ended on a swing of 0.763 V. The settled-state search sets the tail gate from the reference node run
  by run, and with the limiter in that path this step is itself a loop, which a gain above one can
  make diverge; this was not checked further. An amplitude loop needs a
  set point that holds over threshold and temperature and a settled-state search that treats the tail
  gate as a searched node, and neither is built.
- **The class-C core was reverted.** The committed core went back to the 1 nH coil and the V/R tail,
  whose rows held in the CI run of commit d271675, and class_c_conduction and class_c_swing stay open
  with the attempts above.
- **First ISF kick read wrong.** The first kick came 2 ns after the run's starting kick, while the amplitude
  was still settling by 0.1 %, and its phase step was 25 % off the Fourier fit through the others. The first
  kick now comes 4 ns in, and the bench prints the fit's largest residual.
- **Noise raw files read short.** ngspice's ASCII raw format puts a blank line between points, which the
  first reader refused. It skips blank lines now, and a test case has one.

## Dividers and buffer

- **÷2 first cut, tail source under three stacked pairs.** The tail node sat at 47 mV and nothing toggled,
  because a 0.13 µm lv NMOS carries only about 16 µA/µm at Vgs = 0.6 V and four stacked devices do not fit
  in 1.2 V. The tail was dropped and the clock pairs are biased from a short-channel replica fed by ibias.
  The latch gain was then only 1.3, which 690 Ω loads and wider sense and hold pairs raised.
- **÷2 never started.** A noiseless divider with perfectly symmetric drive sits at its balance point. The
  benches tip the master latch with .ic.
- **Operating point failed with the CML preamp.** The converter's output sat at mid-supply, the TSPC loops
  saw a half-on clock and gmin stepping failed. The benches set .ic on the converter's keeper nodes.
- **First converter too slow at ss.** Self-biased inverters alone swung only 0.33 to 1.17 V at 3 GHz at
  1.14 V and 125 °C, and the chain divided by 20. A CML preamp was added in front, and 600 µA in it with a
  lighter output stage extended ss operation from about 6.5 to 7.0 GHz.
- **÷15 too slow at ss.** Flop A's three-device pull-down was 0.75 µm and its output drove too much, so it
  fell only to 0.29 V. That stage was widened to 1.5 µm and load moved off the node.
- **÷15 retiming race.** The path from the 3 GHz edge through ÷3 and ÷5 to the retiming flop took 353 ps at
  ss, longer than the 333 ps input period, and an early version gave an extra feedback edge after reset.
  The retiming flop now decodes the state before ÷5 moves (NAND of xa, xb, xc, xe), so its data settle two
  input cycles early.
- **Buffer stages directly coupled.** Under mismatch the duty cycle's σ was 1.03 % and the worst sample
  47.1 %, because stage 1's offset passed straight through. Stage 2 is now coupled through 150 fF caps,
  which brought σ to 0.7 %.
- **Divider bench measured only the periods it found.** A converter that skipped cycles passed, the check
  started before the coupling networks had settled, and the ratio took in the first period after reset.
  The bench now counts edges, waits 3 ns and drops the first feedback edge.
- **Singular matrix on 2 of 20 ff mismatch seeds.** ngspice reported it at the buffer's capacitor-coupled
  gate-bias nodes and recovered by gmin stepping. The deck sets `.options rshunt=1e12`, which left the
  results unchanged.

- **Duty cycle at the oscillator's least amplitude at ss.** Driven at 0.12 V a side, the buffer gave
  45.78 to 52.67 % over 20 mismatch samples, 2 outside 47 to 53 %. At this drive the gain from the first
  gate to the output is about 0.6 at 6 GHz and the output stage stays linear, so the output pair's own
  offset (σ 6.5 mV, mostly the kit's 2 nm length mismatch on 0.13 µm gates) moved the crossing by 0.31 %
  a millivolt. A two-stage offset amplifier with a 40u/2u input pair now senses the mean output difference
  through 200 kΩ and 1.4 pF and sets the output stage's gate bias, with a loop gain of 12 at ss, which gives
  49.52 to 50.25 %.
- **Faster output stage (first try).** 100 Ω loads, a 5.6 mA tail and a 48 µm pair gave 46.95 to 51.86 %
  at ss for 2.9 mW more, because an offset set by length mismatch hardly falls with width.
- **Output stage biased from its own drain (second try).** A divider from vdd to each output drain gave
  48.53 to 50.58 % at best. A passive loop's gain is at most the stage's own DC gain (1.6 at ss).
- **One-stage offset amplifier (third try).** A single 40u/2u pair with resistor loads gave 48.76 to
  50.47 %, with a loop gain of only 3.7 because its loads can drop about 0.19 V. A second stage raised it
  to 12.
- **Duty counted while the coupling settled.** The sine starts at t = 0 with the coupling capacitors at
  their operating point, and the 20 kΩ interstage high-pass (about 4 ns) moved the crossings by about
  −0.2 % at ss between 2 and 6 ns. The bench counts 20 cycles from 12 ns.

## Detector, pump, filter and bias

- **Phase window too short.** A first window delay of about 0.46 ns flagged 150 ps errors, because it
  sampled before the lock pulses ended. Three `dlygate4sd3` and one `dlygate4sd1` put the threshold near
  340 ps.
- **Pump mismatch with NMOS sources in charge.** With the NMOS sources setting the current and the PMOS
  following, up and down differed by 1.8 to 3.7 % and Icp moved about ±15 % with vctrl, because the kit
  NMOS output resistance is poor (about 50 %/V even at L = 2 µm). The PMOS sources now set the current and
  the NMOS side follows the replica amplifier.
- **Steering switches too small.** Switches of 2 µm and 4 µm dropped 0.26 to 0.29 V through body effect
  and weak drive at Vgs near 0.9 V. They are 8 µm and 20 µm in fingers, with one-finger replicas.
- **Replica amplifier output swing.** It could not pull vbn to about 0.33 V when vctrl was above 0.7 V at
  1.14 V, so its loop saturated and mismatch reached 4.5 % at 0.9 V. Each input half now folds both branch
  currents to the output.
- **Pump current moving with corner.** The pump's NMOS mirror drain followed vdd − Vsg, which moved
  Icp·R1/vmid by −2.0 % at ss and +3.0 % at ff. A cascode held at the diode voltage cut this to ±1.1 %.
- **Constant-gm resistor from a weak-inversion estimate.** About 2.3 kΩ ran the core at 70 to 85 µA. The
  simulated value is about 6 kΩ (45.9 µm of rppd).
- **Larger detector drivers.** Upsizing either set raised the detector-and-pump charge offset from 3.5 to
  4.3 fC a cycle, so it was reverted.
- **Bench slips.** A maximum step of exactly 2 ps hit "timestep too small" at a source breakpoint (1.9 ps
  is used), the bias operating point first ran with en low, and the pump bench printed the lock charge with
  its sign flipped. All three were fixed in the benches.

- **Switch drivers gated by en, first sizing (10 ps of offset).** NAND and NOR drivers in front of the
  switches shifted the charge at zero phase error to +4.3 fC a cycle at tt, because the two gates switch
  the up and down switches at different points of their edges. The NOR's series PMOS was widened from 6 to
  11 µm and the NAND's series NMOS narrowed to 2 µm, tuned with the detector's own edges. The held
  dead-zone deck then reads −0.1 ps at tt and −2.1 ps at ss.
- **Delay cell in the reset path not needed.** With the delay cell removed, the kit flip-flop's own
  reset-to-output time still holds the lock pulses at 410 ps at tt and 570 ps at ss (480 ps before). The
  charge stays linear through zero at ss, with 0.91 of Icp at ±5 ps as at ±10 ps, so the detector has no
  dead zone without it.
- **vmid lifted by the oscillator core.** The core's new varactor bias returns about 20 µA into vmid, which
  raised vmid by 42 mV at tt and with it Icp and the tail reference by 7 %. The V/R amplifier now reads
  vdd/2 from its own divider, which nothing else loads, and the bias bench loads vmid with the core itself.
  vmid itself still sat 37.6 to 46.7 mV above vdd/2 at ss, tt and ff (bias bench, schematic), and the
  filter's preset through hold took 1,262 ns at tt, 18 ns inside the bias phase. A buffer now holds vmid:
  an amplifier compares it with vrmid and drives a 16/1 PMOS source against a 40 µA sink, and vmid sits
  within 0.8 mV of vdd/2 under the core's 16.6 to 26.0 µA, with the preset settled in 411 to 528 ns.
- **vmid buffer with a 2 pF Miller capacitor.** The preset took 746 ns at tt and 935 ns at ss and vmid
  overshot by 31 mV. At start-up the buffer's gate line begins at vdd, and the amplifier's 10 µA takes
  about 150 ns to slew it through 2 pF before the source conducts. 1 pF gives 503 and 528 ns, with a phase
  margin of 69 to 93° with C1 through the hold switch and 105 to 114° with vmid's 2 pF alone (loop gain
  decks built from the bias bench, schematic).
- **ib_amp did not settle within 1 % at ff: an artifact of the trapezoidal step.** The bias bench's
  ammeter on the amplifier diode crept from 18.88 to 19.20 µA over 10 µs at ff while every node voltage
  and both devices' channel currents held to 1 µV and 19.208 µA from 0.5 µs on, so startup_ok read 0 at
  ff. Trap keeps a step-to-step current circulating in capacitor loops closed through the supplies, and
  after a turn-on within one 1 ns step it held that ammeter outside 1 % for microseconds. The bench now
  integrates with gear: ib_amp settles in 37.8, 50.5 and 64.9 ns at ff, tt and ss and startup_ok reads 1
  at all three (bias bench, schematic, run outside CI), and a project row (bias_startup) holds it.
- **Pump stuck at zero current from a cold start.** The pump's cascode bias loop has a second state in
  which no branch conducts: with en rising after the supplies, the pump current stayed at 22 nA at tt
  and 32 nA at ff for the whole run, and at ss it took 1,675 ns, past the 1,280 ns close phase (pump
  start-up bench, schematic, committed pump). A start-up branch now lifts the cascode line from vdd
  while en is high and the PMOS bias line is still near vdd, and turns itself off once the bias line
  falls: the pump settles within 1 % in 307, 370 and 256 ns at tt, ss and ff (pump start-up bench,
  schematic, run outside CI), and a project row (pump_startup) holds it.
- **Pump output spike in lock.** In lock the down switch turned on about 45 ps before the up switch, so the
  pump output dipped 80 to 90 mV and recovered, 101 mV peak to peak at tt in the spur bench with the 0.2 pF
  C2. The NOR drivers of the down switches put 12.5 µm of gate on dn and dnb against 5 µm on up, so dn rose
  21 ps late, and the old driver sizing had been tuned to cancel the switches' own charge with vctrl held.
  The drivers now load each detector output with about 9 µm, the en device of the NAND stack trims the
  closing edge, and both edges agree within 4 ps at every corner.
- **Aligned switches still dipped vctrl by 35 to 46 mV.** The 44 µm PMOS switch moves far more gate charge
  onto vctrl than the 17.6 µm NMOS switch. Half-size dummy switches, gated opposite to each steering switch,
  cut the dip at zero phase error to 6 to 10 mV. The spur fell from −60.2, −58.3 and −63.8 dBc to −66.1,
  −65.6 and −72.5 dBc at tt, ss and ff.
- **Static offset after the alignment (not fixed).** With the edges aligned the switches leave +7.4 fC a
  cycle at zero phase error (tt), so the loop locks with the feedback 27 ps ahead at tt and ss and 18 ps at
  ff, and the pump output still steps 43 to 48 mV in lock. The cause of that charge is not found.
- **Free-output gain (not fixed).** The net charge follows the phase at about 0.6 Icp at tt with the output
  free, against 0.91 Icp held, before and after the alignment. With C2 raised to 1 pF (a diagnostic run
  only) it is 0.87 Icp, so the loss is charge sharing between the pump's internal nodes and the small C2,
  not the skew. The model still takes the held gain, so its loop is faster than the transistors'.
- **Pump bench slip.** The held dead-zone decks spanned −20 to +10 ps, and after the alignment the
  zero-charge phase fell outside that span at tt and ss, so the bench stopped. A −40 ps point was added, and
  the free decks have a −60 ps point.
- **Phase margin, first attempt (Icp 405 µA, R1 7.5 kΩ, C1 32 pF).** The model gave 50.0° at tt and 41.2° at
  ss with 5.67 MHz of bandwidth, against 55° and 5.5 MHz. The varactors see vctrl through their 20 kΩ feeds,
  so their own voltage lags vctrl by 6.5 ns at tt and 8.3 ns at ss, a pole near 20 MHz that the plan's hand
  model left out, and the wider varactor raised Kvco to 474 MHz/V at ss.
- **Phase margin, second attempt (5 kΩ channel feeds, R1 5.625 kΩ, C1 48 pF).** The channel feeds were cut
  to a quarter, which moves the lag to about 1.6 ns, and R1 is three segments of 1.875 kΩ, with the V/R
  branch sixteen of the same segment. Icp stays at 405 µA. The figures are in the datasheet.
- **Offset deck with one skew a deck read 10 ps more negative.** Two detector-and-pump copies, each with a
  fixed skew, gave −19 ps at tt where one copy with the skew changed every three cycles gives −9.5 to
  −9.8 ps. The cause of the difference was not found, and the bench uses the single copy.
- **vctrl port fit failed at ff.** With the 5 kΩ channel feeds the port grows a second pole near 100 MHz,
  and the series RC taken from the mean of Re(1/Y) missed the .ac points by 13 %. The fit is now refined by
  least squares on the admittance, which meets every point within 0.8 %.
- **Pump bench slips.** The two dead-zone decks first named their measures from zero each, so the second
  deck's values overwrote the first. At 4 ps of maximum step the spur bench's charge a cycle scattered by
  about 2 fC at ss and the phase search did not converge, so the lock runs went to a fixed 2 ps step.
- **Lock charge misread on a free step.** With the step left to ngspice, `meas integ i(vm)` gave
  −0.028 fC over two cycles where the trapezoid of the written points and ngspice's own integ() vector
  both gave −0.086 fC. On the 2 ps grid the three agree. Default truncation tolerances also left the charge
  0.1 fC or more off the 2 ps runs. The spur bench now integrates i(vm) itself and runs its lock decks with
  trtol=1 and reltol=1e-4, which hold the charge within 0.02 fC and the ripple within 0.02 dB of the 2 ps
  runs at a third of their time steps.

- **The pump's charge did not reach the filter (three attempts at the free gain).** With the output
  free, only 0.56 to 0.70 of the pump current reached the 0.2 pF C2, because the switched nodes share
  their charge with C2 on every pulse, and the transistor loop settled slower than the model that took
  the DC current. The filter went to C2 1 pF, R1 of two segments and C1 96 pF, and the units to 80 µA.
  The free over held gain then read 0.88 to 0.96 at vmid but 0.59 to 0.81 at vctrl 0.3 and 0.9 V
  (charge-pump bench, tt, ss, ff), where the pump's effective switched capacitance is 0.24 to 0.32 pF.
  C2 of 1.5 pF gave 0.82 at 0.3 V and 2 pF gave 0.96, 0.89 and 0.86 at vmid, 0.9 V and 0.3 V (tt),
  and switches 1.57 times wider gave less (0.3 V free gain 0.595 against 0.640). About 3 pF would be
  needed, which costs 6 to 8° of phase margin at ss unless R1 falls too, so C2 stays at 1 pF and the
  row stays open (pump_free_gain). The model takes the free gain at its lock vctrl.
- **Free gain at the ends of vctrl, fourth attempt (not fixed, outside CI).** An .ac of the pump with
  up and down both closed and vctrl held showed where the charge goes. Above the replica amplifier's
  reach (100 MHz to 1 GHz) the output looks like 1.2 to 1.8 mS at vctrl 0.3 V, 0.49 mS at vmid and
  0.55 mS at 0.9 V (tt). The sink node follows vctrl through the closed down switch, its 11 wide units
  couple 0.08 of that swing into vbn through their gate-drain capacitance, and the units run in weak
  inversion, so vbn's kick alone is about 1.7 mS. A step of vctrl left by the first edge of a lock pulse
  is therefore answered by a counter-current for the whole 410 ps overlap, and that conductance times
  the overlap over C2 and the port (about 1.3 pF) predicts 0.73, 0.87 and 0.85 at 0.3 V, vmid and 0.9 V
  against the 0.72, 0.89 and 0.82 measured. Decoupling capacitors of 4, 4, 2 and 1 pF on vbn and
  vbp and on their code lines cut the coupling to 0.013 to 0.019 and the conductance at 0.3 V to
  0.71 mS, but the free over held gain moved only from 0.717 to 0.770 at 0.3 V (tt) and fell from 0.585 to
  0.535 at 0.9 V (ss). Down units at 1 µm length gave 0.737 at 0.3 V (tt), up units twice as wide gave
  0.605 at 0.9 V (ss), and strong-inversion down units (11.6 µm by 0.5 µm) with the decoupling left
  0.45 to 0.57 mS at 0.3 V over the three corners (.ac only). At ss and 0.9 V the up units see 0.18 V
  (source node 0.96 V against 1.14 V), so there they are in triode and the loss is headroom, not
  coupling. The circuits are unchanged. What remains is a shorter overlap (the kit flip-flops' reset
  sets 410 ps), a C2 near 3 pF with R1 lowered and Icp raised to keep the phase margin, and more
  headroom for the up units at 0.9 V on the low supply.
- **Bandwidth below 3 MHz at ff with 80 µA units.** On the free gain (0.73 of the DC current at ff) the
  model bench gave 2.96 to 3.29 MHz at ff and 3.82 to 4.64 MHz at ss. The units went to 88 µA.
- **Pump current 2.5 % low with a narrow-fingered diode.** The reference diode of four 6.9 µm fingers
  gave 624 µA at code 4 against 641 µA with fingers near the units' width, because the models' current
  depends on finger width. The diode has two fingers.
- **Static offset from the down switch.** The loop locked 16 to 30 ps early. A capacitor on vbn took up
  only 2 fC of the 13 fC a cycle (held, vmid, tt), and with ideal aligned drive the down switch still
  passed 12.5 ps less of its current than the up switch, because it steers near the top of its gate
  swing. The down main switch's driver now opens it later (a 0.7 µm pull-down).
- **Bench slips in the free decks.** Parallel runs rewrote the shared ngspice start-up file while others
  read it, and one loaded no device models; the bench writes it once before its runs. A 4 ps step ended
  a run on a clock edge with "timestep too small"; the step is 3.9 ps and each run ends 0.25 ns after its
  window. The idle pump's output read as a capacitor only up to about 15 MHz, where the replica
  amplifier's loop moves it, so the model bench reads it below 10 MHz.

## Logic and behavioural loop

- **Monitor count stuck at one value.** With the feedback at 1023.5 counts a window, every window read
  1023. Each window opened as soon as the previous count came back, and the return time depends on the
  clk_fb4 phase, so the window phase locked to clk_fb4. The monitor now runs at a fixed cadence of 1040
  cycles.
- **locked and lost high together.** When the sequencer declared a loss, the locked pin fell one cycle
  after lost rose, because it was registered from the phase. The locked pin is now gated by lost.
- **Railed loop passed with the lock rule broken.** With the wide test removed from the lock rule, the unit
  bench still passed, because the railed case declared lock, lost it a window later, and the bench read the
  pin only at the end. The case now fails if locked is ever high.
- **Watchdog tripped by aligned clocks.** With clk_fb4 and clk_logic aligned and their capture order turning
  every cycle, the reference watchdog raised lost in lock. It sampled a toggle of every clk_logic cycle, and
  such a capture reads the same value every time. It now samples the top bit of a 2-bit counter, which
  changes at least every second capture whatever the order.
- **Logic power near its limit.** The first RTL had 310 flip-flops, and an OpenSTA estimate on its Yosys
  netlist gave 0.96 mW against the 1 mW row before any clock tree. One counter now serves both the search
  and the monitor, and the search keeps saturated 3-bit distances. The RTL has 183 flip-flops and 0.55 mW
  by the same estimate.
- **Detector saw feedback edges 12 ps late.** The bridges see an edge only at an accepted time point, and
  with a free step the oscillator's tanh edges were crossed in 50 ps steps. The Verilog-A model now bounds
  the step to a fifth of the edge time near every rising edge and leaves it free between.
- **Behavioural loop at 2.2 CPU-s a simulated microsecond.** XSPICE forces trtol to 1 when the deck holds
  A devices, and the frequency was one B-source over six voltages. `set xtrtol=7` and a separate band-code
  node brought it to about 1.1 CPU-s.

## Logic flow

- **OpenSTA here rejects report_worst_slack -corner.** The first corner report stopped the final
  step with STA-0562, and the flow bench failed on it. This OpenSTA has moved to scenes, and
  report_worst_slack takes only -min, -max and -digits. The report now takes its figures from
  `worst_slack -max|-min -corner NAME`, which does take a corner.
- **The stock clock tree took a quarter of the logic's power.** Left to itself the tree builder chose
  sg13g2_buf_16 for the leaves and sg13g2_buf_8 at the root and added dummy loads, and the clock took
  0.33 mW of 1.21 mW at typical after CTS. With CTS held to sg13g2_buf_1 and buf_2 and no dummy loads,
  the routed clock takes 0.13 mW and the logic 0.98 mW. At 50 MHz the slack did not move.
- **The flow starves under a sign-off load.** Beside a CI run (load 25 to 31 on 8 cores) at the
  lowest priority the flow took about 45 minutes wall instead of 7, so its time-out is set by wall
  time beside the transistor benches, not by its CPU time.

## Layout

- **Drawn core and bank lowered the range and Kvco.** On the first extracted core and bank at ss the
  top fell from 6.405 to 6.157 GHz and the reach below vmid from 89.9 to 73.9 MHz (tuning bench), against
  6.15 GHz and 82.1 MHz. Each tank node gained about 82 fF in the core (34 fF to vss, 18 fF to vcs,
  17 fF to the other node) and 48 fF in the bank at code 0, which also lowered Kvco by about 20 %.
  Three sizings were run on the extracted netlist with the sizes edited: fixed capacitors of 21.0 um and
  varactors 1.2 times wider left the reach above vmid at ff at 78.5 MHz against 78.6; 1.35 times wider
  met every reach by about 6 MHz; fixed capacitors of 20.7 um with 11.58 um varactors were drawn.
- **Varactor units lost their RF model in extraction.** The four units are alike, so netgen matched them
  with unresolved symmetries and their inner nets came out unnamed, and signoff gives rfmode=1 only to a
  MOS whose gate net carries the schematic's name. Text labels vg1 to vg4 and vs1 to vs4 on the Metal5
  plates name them, and every varactor finger extracts with rfmode=1.
- **Extracted fingers simulated ten times slower and 190 to 280 MHz lower.** Magic gives each finger as a
  device of its own, 268 in the core against 9 drawn devices. A 50 ns settling run took more than four
  minutes against about one. The kit's model cards divide the outer fringe capacitance by ng, so 64
  single fingers of a pair device carry 47 % more gate capacitance than one device of 64 fingers (156 and
  106 fF at 0.6 V, tt). The benches now simulate the extracted netlist with each device's fingers merged
  again into one device of ng fingers and named as in the schematic (make layout), which is the form
  that the schematic and the model cards use.
- **Resistor segments at 1 um pitch broke four front-end rules.** The rppd and rsil PCells take
  SegmentSpacing as the pitch, not the gap, so 1 um left 0.1 um between salicide blocks, extension blocks
  and pSD. A 1.4 um pitch clears them. A resistor in segments simulates higher than one device of the
  same length (2.2 % for the 38 um rppd in four segments, 2.9 % for the 321 um rsil in eight, tt),
  because each segment carries its own end resistance.
- **Tank-line fingers coupled tankp and tankn.** TopMetal2 fingers that crossed the plates of the other
  line gave 26 fF between the tank nodes. Routed through the gaps between the capacitor rows they give
  17 fF, and each tank node's wiring fell from 92 to 82 fF.
- **Bank capacitance at code 0 doubled.** The drawn bank gives 46.5 fF differential at code 0 (a 6 GHz
  AC run on its extracted netlist, tt) against 22.4 fF on the schematic, and its steps are about 11 %
  smaller. Most of it is the switches' own finger metal (6.3 fF from sp3 to sn3), the bottom plates and
  bars to the substrate (7.1 fF on sp3) and the TopMetal2 line to the substrate (6.5 fF a side). Shorter
  via stacks, substrate rails 1 um from the bars and control lines at minimum pitch took it from 49.1 fF.

- **Bank pull devices moved to vmid broke NBL.f and minimum areas.** With the pull PMOS sources on their
  own vmid net, vdd (n-well, tie and nBuLay) became a net of its own, and its nBuLay sat 0.4 µm from each
  bit's substrate ring against 0.5 µm. Before, the deck joined vdd and vss through the pull devices and did
  not check the spacing. The pull-up group moved 0.1 µm east, which widens the bank to 60.1 µm. The first
  source pads (Metal1 0.26 × 0.29 µm, Metal3 and Metal4 0.48 × 0.29 µm) also broke M1.d, M3.d and M4.d,
  and were enlarged.

## Sign-off runs

- **core_top at ss gave no value with the larger tail.** With the tail reference from the constant-gm
  core the swing at code 0 and vctrl 0.9 V was about 0.42 V at ss, so the gate bias settled below both of
  the tuning bench's guesses (0.68 and 0.78 V). The first run, started with the follow nodes at their
  guesses, drifted up and every later run down, so the false-position step stayed at 0.680 V and the
  search ended 145 MHz off after six runs (CI run of commit 26033be). The core bench now guesses 0.58 and
  0.68 V, and core_top is met at every corner with that reference and with the V/R one (6.425, 6.290 and
  6.568 GHz at tt, ss and ff, signoff sim outside CI).
- **CI over its two-hour limit.** On the extracted core and bank, CI took 110.8 minutes on a clean clone
  here (commit 0126c18) and did not end within 120 minutes on the project's CI machine. signoff starts the
  benches one a core in the order of the locked rows, so the loop bench, sixth, started 47 minutes into
  the batch behind the spur's and buffer's mismatch samples, and the whole loop at tt then took 56
  minutes. The same tuning sweep ran in four benches a corner (tuning, model, loop, logic), the
  oscillator's settled state in three more, and the noise runs in two, about 9,000 CPU-seconds of
  repeats. Those measurements are now simulated once a corner and read by every bench that asks
  (krivo/store.py, keyed by the header, the oscillator's own subcircuits and the measuring code); CI
  starts every bench at once (signoff run -j 32), and every bench but the loop runs at nice 5, so that
  the whole loop keeps a core from the start.
- **The whole loop waited for the tuning sweeps at low priority.** In the first CI run on that schedule
  (commit ce917e8, 95.8 minutes) the whole loop at tt had its oscillator soaked 20 minutes in, and then
  waited until 46 minutes for the tuning sweeps that its model part reads, because the tuning bench
  ran at nice 5 among about 30 other runs. The tuning and vco_noise benches now run at normal priority
  with the loop, and every other bench at nice 19; a bench that waits for a stored result holds no core.
- **The oscillator's netlist lost the cells that came in through the header.** Benches take only the
  oscillator's own subcircuits from their netlist, so that every bench writes the same deck; in
  signoff/krivo_vco.toml the amplifier, divider and buffer come in through [spice] include, and the
  core bench stopped on cells it could not find (same CI run). The oscillator's netlist now keeps the
  leaves that the netlist holds and leaves the rest to the header.
- **monitor_tear read 1024 on the extracted core's fit.** The case shared the held_off_10mhz run, whose
  reference is 10 MHz beyond band 15's top at the pump's headroom. On the extracted core's fit the loop
  pulled vctrl past the headroom to the 6 GHz count itself, and 1024 (0x400) has a zero low byte, so the
  case could not tell a torn pair from a whole one. It now has its own run with the reference 3 % beyond
  band 15's top, whose count, 996 (0x3E4) at tt, differs from zero in both bytes.
- **Benches shared their simulations through a store.** krivo/store.py kept the tuning sweep, the
  oscillator's settled state and its noise on disk for every bench and every fault run to read, so one
  simulation was judged several times and a fault run could read a result that its patch never reached.
  The store is removed and every bench simulates what it reports. The CPU comes back from doing less: the
  loop bench takes only the band nearest 6 GHz and five fine points around its lock (the spur bench's
  runs) instead of the whole sweep, the model bench runs its noise beside its sweeps, and the filter fault
  reruns a short bench at tt (loop_gain) rather than the whole model at every corner.
- **A starved bench timed out, so the verdict followed the machine's load.** A clean-clone run of
  .ci/run of commit 738e039 on 8 idle cores took 93.5 minutes (653 CPU-minutes) and ended SIGNOFF FAIL.
  signoff had 32 bench runs at once, and the loop, tuning and vco_noise benches ran at normal priority
  with their own thread pools beside them, about three simulations each. The loop_gain bench at tt, at
  nice 19, took 34 minutes for its first settled run (2 to 3 on an idle core) and met its 60-minute
  time-out, so the filter fault read phase_margin_lock_tt as failing without the fault. The same commit
  had passed in 70 minutes on another machine. The oscillator's locked rows now read the model bench,
  which already ran the tuning sweeps and noise runs, so the tuning and vco_noise benches left the rows.
  signoff takes as many bench runs at once as the machine has cores, with only the loop bench at normal
  priority, and every time-out is about twice the bench's wall time in a packed run.
- **Short runs near lock moved the spur at ss and ff.** The spur bench's oscillator gain was taken from
  short runs with no settled state (the slow nodes at the tuning bench's guesses, a window of codes grown
  from code 7, the fine points at the coarse step scaled by the trap's 0.13 %). At tt the spur moved by
  0.12 dB and the static offset by 0.03 ps. At ss the spur read −67.6 dBc against −68.4 and the band
  search picked band 2 instead of 3, and at ff −82.9 against −80.8 dBc, because the swing there sits
  far from the guessed gate bias and Kvco follows the swing. Only tt and its mismatch samples take the
  short runs; ss and ff settle first as before.
- **CI within 50 minutes was not reached.** With the tuning and vco_noise benches out of the rows, the
  spur samples, the pfd bench and the logic fault shortened, and as many bench runs as cores, the
  clean-clone run of commit b682452 took 95 minutes and passed. The model bench at ff was the longest
  chain (84 minutes beside the others), then the whole loop at tt (51 minutes). The same unchanged runs
  took 1.6 to 1.7 times the CPU-s of the run of commit 738e039, so the machine itself ran slower. The
  model bench's pushing settles now run four at once and its drift runs beside the block measurements,
  which shortens its chain but not its CPU.
- **CI within 50 minutes was not reached a second time.** The pushing runs now take one run a stepped deck
  (the model bench at ss fell from 3,449 to 2,426 CPU-s alone, with every row figure unchanged) and the
  whole loop settles only band 6 before its search, but the clean-clone run of commit 9f54325 took 84
  minutes and passed. Under the full load each ngspice run took 1.4 to 1.7 times its CPU-s on an idle
  machine (settle runs 117 to 122 s against 69 to 72 s), with 16 to 20 simulations runnable on 8 cores.
- **The CI time followed the machine.** The benches of commit 9f54325 ran unchanged in the clean-clone
  run of commit d271675 on another machine with 8 idle cores, which took 38.9 minutes wall and
  SIGNOFF PASS; in the 84-minute run each bench had taken 1.6 to 2.6 times its CPU-s there. On that
  machine 8 and 16 copies of one settle deck run at once took 33.3 and 32.6 CPU-s each against 30.8 s
  alone, so the 1.4 to 1.7 times seen before came from the machine, not from running more simulations
  than cores, and no bound on the simulations at once was built. The aim of 50 minutes holds on that
  machine; a machine two and a half times slower would not hold it.
- **Open rows listed under keys that signoff does not read.** The clean-clone run of commit eff04ea
  (49 minutes, 342 CPU-minutes) ended SIGNOFF FAIL on the two class-C rows alone, because
  `signoff/pending` listed them under their bare names, which signoff takes as the project's own keys.
  Under krivo:spec:class_c_conduction and krivo:spec:class_c_swing the run of commit c3f7855 ended
  SIGNOFF OPEN in 43.5 minutes and 294 CPU-minutes.
