# Design failures

Each design failure met while building OLACOUNT (items 1 to 18 in the first
cut, items 19 to 33 in the work on the corners, items 34 on with the model and the
sequencer, items 54 on with the shared column): what failed, its cause and its fix. Runs are `signoff sim` of the bench named, on
the schematic, unless said otherwise.

## Shaper

1. **Starving devices copied from the L = 4 replica, switched at their
   source, broke the pulse.** When the source switch closed, the units'
   channels formed and pulled VBS down by 118 mV; the drain's share of that
   channel charge pushed B up to 2.6 V; the detector never fired and P lasted
   until the anode recovered (6.75 ns). Cause: large gate area (W x L = 4 um2
   a unit) switched at the source. Fix: short units (see 2 and 7).
2. **Copies of the L = 4 replica cannot give T_W = 0.5 ns.** Each W 1 L 4
   unit adds 0.58 fF of drain capacitance to B for its 0.5 uA, so the ramp
   alone takes about 1.1 ns per volt of swing, however many units. Moving the
   switch above the units made B share charge with their drains and collapse.
   Fix: a bank of high current density (item 7); the budget moved
   (doc/design_review.rst, DR1 and DR5).
3. **A short-PMOS detector needs a large swing.** A pfet_01v8 detector fired
   at B = VDD - 0.8 to 0.9 V at tt; with L 0.5 nfet units T_W was 1.16 ns at
   tt and 1.53 ns at ss_cold, and more units did not help (8 units: 1.22 ns):
   the per-unit drain capacitance and channel-charge kick scale with the
   current. Fix: an LVT PMOS detector (pfet_01v8_lvt, L 0.35), which fires
   about 0.6 V below VDD; with it and L 0.35 units T_W was 0.81 ns at tt.
4. **The first pseudo-resistor was far too resistive.** A diode-style nfet
   (gate on VB, L 4) carries about 0.5 pA; gmin alone then held VBS 0.23 V
   below VB and the starving units stayed off. Fix: a PMOS, L 8, gate on VSS,
   well on VB.
5. **Idle leakage through the bank.** A W 1 L 0.15 source switch let about
   160 nA flow in idle. Fix: L 0.3.
6. **Wide single devices do not track.** A W 10 L 4 device carried 13.6
   times a W 1 unit, not 10, and the ratio moved by 12% over corners (narrow
   width effect). Units keep one W.
7. **Small LVT starving devices met T_W but not matching.** Two
   nfet_01v8_lvt of W 0.42 L 0.5 gave T_W = 0.50 ns at tt and tracked the
   corners well, but each carries a 12% current sigma at VB (a 50-sample
   mirror run), and the pixel's step sigma/mean was 9.4% (mismatch bench).
   Fix: eight units of W 0.84 L 1 (6.7 um2 of gate): T_W sigma 2.7% (shaper
   bench, 40 samples at tt), T_W 0.53 ns at tt.
8. **Heavier steering switches slowed P.** With the switches at L 3 (item
   11) each gate is about 11 fF; through the plan's NOR3 and a minimum
   inverter and transmission gate, P/P_N skew rose to 65 to 115 ps and the
   step fell to 7.8 mV at ss_cold. Fix: a buffer on the NOR3 output and
   output stages of W 2/1 (P inverter, P_N transmission gate): skew 25 to
   59 ps; then a W 3 pull-up in the P inverter, as P_N still fell before P
   rose at ss_cold: 21 to 35 ps.

## Core and readout

9. **Reset PMOS leakage.** At L 0.15 it leaked 1 to 2.3 nA at ff_hot and
   fs_hot with 0.6 V across it, against a 12 pA budget. Fix: L 0.5 (about
   0.25 pA).
10. **Reset pedestal.** A plain inverter with an L 8 pull-up raised RST_N in
    about 10 ns, so MRST's channel charge gave a 14 to 15 mV pedestal. Fix:
    two L 8 PMOS in series and a 30 fF gate capacitor on RST_N: about 4 mV.
11. **Steering-switch mismatch dominated the step's sigma.** X sits one VGS
    below the gate of whichever switch conducts, so the VT mismatch of SW1
    and SW2 moves X at every packet and C_X x dVT comes off it. With
    W 0.42 L 0.7 switches the core bench (ideal pulses, 30 samples at tt)
    gave a step sigma/mean of 6.9%, and the pixel 7.4% (mismatch bench). A
    larger MDIS (W 2 L 8 units) made it worse (9%), through C_X. Fix: L 3
    switches: 3.7% in the core bench, 3.5% for the pixel.
12. **SEL jump.** With MSF at L 0.5, STORE jumped 33 to 48 mV at a SEL edge.
    Fix: L 0.15 (8 to 17 mV) with the same follower linearity.
13. **Reading STORE too soon after a read.** STORE sampled 0.15 us after SEL
    fell read 5 to 25 mV high: the 2 uA sink needs about 0.3 us to empty COL,
    and the follower's gate charge follows COL. Fix: the count bench reads
    STORE 0.55 us after SEL falls.

## Benches and simulation

14. **ngspice's PULSE source skips narrow pulses.** A 50 ps photon pulse
    repeating every 1 us was missing at 2.5 us while present at 1.5 and
    3.5 us (a lone-source deck shows it; a period written 1000n instead of
    1u happened to work): a breakpoint lost to rounding. Packets went missing
    in the count bench (steps of 0 mV). Fix: every photon train is a
    repeating PWL source (`r=0`), cut to a count by a 0/1 window where needed.
15. **Coarse integration scattered the steps.** With the default reltol
    (1e-3) the steps of one count run ranged over 6.6 to 12.4 mV at ss_cold
    and the INL read 3.9%. Fix: `reltol=1e-5` for every run
    (`[spice] options`), steps now smooth to 0.01 mV; a count run takes about
    20 s.
16. **Simulation time with no maximum step.** ngspice takes tstep as the
    maximum step when none is given: `tran 50p 92u` took 7.7 minutes. Fix:
    every transient gives a maximum step (5 to 20 ns).
17. **Node X read at the wrong moment.** X does not settle at the packet's
    edges: the P/P_N crossings kick it by a few hundred mV. Read as its
    lowest point, or at a fixed time after the photon, it gave 0.2 to 600 mV
    of "swing" over the range. Fix: the count bench averages X over the
    settled middle of each packet (0.15 ns after P rises to 0.1 ns before it
    falls): 0.8 to 1.7 mV.
18. **A settling search that could pass an unsettled reset.** The core bench
    found RST_N's last time below VDD - 50 mV inside a window that ends
    0.95 us after RST falls; a reset that never finished would have read
    about 950 ns and met row reset_wait (at most 1000 ns). Cause: the
    window's end counted as a settling time. Fix: RST_N still short of
    VDD - 50 mV at the window's end is a bench error. Tried on a copy with
    400 fF on RST_N: the bench stops with that error and the row is unmet.

## Corners: the ratiometric shaper

Items 19 to 23 were run with a scratch deck of six events 200 ns apart
(`signoff sim` at the five corners, not kept in the project); the figures
are its first-step values on the schematic.

19. **The MIM on B alone did not make the packet track C_S.** With one C_S
    unit on B, eight LVT starving units and the first cut's detector (an LVT
    PMOS on VDD), the step ran from 4.67 mV (ff_hot) to 8.98 mV (ss_cold),
    a ratio of 1.92. The detector fired 0.74 V (ff_hot) to 1.06 V (ss_cold)
    below VDD, as |Vtp| and the temperature moved it, and T_W was mostly
    gate delay. Fix: an inverter detector, whose swing does not follow one
    device's threshold (item 21).
20. **A standard-VT inverter detector tripped near ground.** pfet_01v8 with
    |Vtp| near 0.9 V let B fall to 0.3 to 0.5 V before A_DLY rose; T_W was
    1.10 to 1.19 ns and the step 12.8 to 18.2 mV. Fix: an LVT pull-up.
21. **A weak switch below B starved the bank at ss_cold.** The drain-side
    switch at W 0.42 L 0.5 works as a cascode; at 1.62 V and -20 C it held
    the bank out of saturation, and with two C_D units and sixteen bank units
    the step at ss_cold was 1.36 times the one at tt. Fix: W 1 L 0.15, one
    C_D unit, eight bank units. The charge that B shares with the bank's drain
    at the switch's edge is then about a fifth of the ramp.
22. **A weak detector pull-up lengthened the gate-delay share.** LVT PMOS
    W 0.42 against an nfet W 1 L 0.35 put the trip so low that the step at
    ss_cold rose to 1.24 times tt. Fix: LVT on both sides (pull-up W 1
    L 0.5, pull-down W 0.42 L 0.5), bank units W 0.88 to centre the step:
    9.1 (ff_hot) to 11.3 mV (ss_cold).
23. **The pixel is blind below about 0.9 V of excess bias.** The anode peaks
    at 0.76 V at vex 0.9 V; at ss_cold and fs_hot no packet was taken, and at
    ff_hot at vex 0.8 V a partial packet (2.9 mV). An LVT pull-down in INV1
    did not reach 0.9 V at every corner, nor did a longer pull-up (L 1). The
    least excess bias is stated as 1.0 V, where the count bench meets the
    step and function rows at the five corners (rows step_least_vex and
    function_least_vex).
24. **A probe lost with the VB port.** With IREF and VB one net (DR16), the
    pixel has no inner net `vb` and the pair bench stopped with "no such
    vector as v(xdut.vb)". Fix: the probe is v(iref), the pixel's pin.
25. **The gate closed 0.2 to 0.4 ns late.** INVG was a copy of INV1, whose
    weak pull-up gives the low trip point; the gate closes on GATE_N's rising
    edge, which that pull-up slowed, so an event 0.2 ns after the gate closed
    took 97.3% of a step (edges bench, tt). Fix: a balanced INVG (pull-up
    W 1 L 0.15); the opening edge is GATE_N's fall, already fast. The
    edges bench now gives at most 0.01% outside and at least 99.9% inside.
26. **Dead time under 5 ns fast and cold.** At ff, 1.98 V, -20 C the quench
    (L 6) re-armed the shaper after 4.22 ns (`make crossings`). Fix: L 8.5,
    5.67 ns there and 14.7 ns at ss_cold.
27. **P fell after P_N rose.** With the wire loads and a W 4 pull-up on P the
    crossing skew reached 40.7 ps at ss_cold at the pulse's end. Fix: the P
    driver's pull-down W 1.5: 11 to 27 ps (row pn_skew).

## Core layout

28. **A long X wire.** With the steering pair beside the MDIS row, X ran about
    10 um in metal 1 along SW2's gate: 2.3 fF of wiring on X, coupled three
    times more to P_N than to P, and the ideal-pulse step at ff_hot and 85 C
    rose from 5.24 to 5.59 mV. Fix: the pair is placed over MREP with X in its
    middle (1.0 fF, equal coupling to P and P_N).
29. **RST_N beside STORE.** The RST_N bar ran parallel to STORE: 0.34 fF
    between them and a 6.1 mV reset pedestal at ff_hot (3.1 mV on the
    schematic). Fix: RST_N brought down 2.6 um from STORE: 0.25 fF, 5.2 mV.
30. **MIM top plates counted twice.** Magic counts metal 4 over the bottom
    plate as wiring even where the MIM lies between them: full metal 4 top
    plates gave STORE 6.48 fF of wiring to VSS. The top plates are narrow
    metal 4 bars over rows of via3: 3.62 fF. This is in the kit's Magic
    technology, not in the design.

## Benches (control language)

31. **Comparisons in ngspice's control language.** In a `let`, `>` redirects
    to a file and `!=` is no operator; `echo "$&v[k]"` does not expand; and
    vectors made with `let` belong to the current plot, so after a second
    `tran` a counter such as `bad` is gone and `if bad > 0` only warns. Fix:
    `gt`, `lt` and `ne`, an element copied to a scalar before `echo`, and
    values carried across analyses with `set`.
32. **Measure windows at the run's end.** `meas ... FIND AT=` at the stop time
    failed, a `MAX` window starting past the stop time returned 0 at t = 0,
    and a `WHEN ... RISE=N+1` that finds nothing voids the run. Fix: windows
    inside the run, and a photon count taken from the source's maximum after
    the last photon.
33. **A settled but wrong start-up.** Without the VBS tie (DR13) every frame
    of the startup bench took 125 mV (tt) and 175 mV (ss_cold) an event, and
    yet its last frames agreed within 0.5%, so a settling test alone would
    have passed at 1.55 us. Fix: the bench also runs four frames from the
    operating point and stops with an error when the settled step differs
    from them by more than 1%.

## Model and its tables

34. **The VBS tie's release kicked VBS.** The model bench at sf_hot read
    3.6 mV from the transistors over 48 counts, the transistors' steps 0.9%
    larger by the 48th count than steps taken at the same STORE levels from
    the operating point. Cause: XMTIE, switched off by the RST edge, left
    its channel charge on CV: VBS sat 1.86 mV below VB 1 us after RST fell
    and took some 150 us to leak back, so I_STARVE and T_W drifted through
    the frame. Fix: TIE falls on a ramp of about 0.5 us, its current a
    mirror of VB, so the charge drains into VB: VBS 0.70 mV low, and the
    model within 1.45 mV at sf_hot.
35. **The dead time taken as A_N's low time.** On a burst of 60 photons at
    n x tau = 1 the model took 261 mV off STORE and the transistors 240 mV
    at tt. A second photon counts only once the shaper has re-armed, about
    0.8 ns after A_N rises, and near that interval it takes part of a
    packet. Fix: the model bench sweeps photon pairs (coarse, then 25 ps
    steps across the rise) and tables the second photon's share; the dead
    time is the interval at half a packet (10.4 ns at tt, against 9.6 ns of
    A_N low).
36. **A restart in recovery is not a full restart.** With the share table
    alone the burst still differed by 5.8 mV at ff_hot. A photon that
    re-avalanches an anode still in recovery leaves a recovery 0.05 to
    0.19 ns shorter than a lone event's, the more the earlier it came, and
    photons near the dead time then count. Fix: a table of that offset
    against the photon's age (three photons, the third swept), carried by
    the model as the recovery's age: burst within 1.1 mV. The model then
    counts 2.1 to 2.5% above exp(-n tau) at n x tau = 2, and the row
    `poisson`, set at 2% while the model restarted fully, was set at 5%
    with that reason written beside it.
37. **A pair reference at another STORE level.** The first pair sweep took
    its references after all the pairs, some 25 steps lower, and every share
    read 0.6% high. Fix: each pair sits between two lone references.

## Benches of the model

38. **A planted quench fault that hung the bench.** With the quench drawn
    L 0.85 the pair replay at ff_hot ran over 14 minutes without finishing,
    so the fault would have been caught by a time-out and not by a figure.
    Fix: the planted slip is L 1.5, which the dead_time row catches at every
    corner (2.5 ns at ff_hot, 4.9 ns at ss_cold).
39. **Burst photons closer than the photon pulse.** Scaled to a short dead
    time, two photons of the burst fell 50 ps apart and their PWL points
    overlapped. Fix: a photon within 0.1 ns of the last is the same
    avalanche and is dropped from the burst, for the model and the
    transistors alike.

## Sequencer and its flow

40. **Setup missed at the slow corner.** The first sequencer compared each
    timer against its register: -0.36 ns of setup slack at ss, -40 C,
    1.60 V. Fix: down-counters loaded with each length less one.
41. **A power strap beside the pins.** With the die sized by utilization the
    last met4 strap ran beside the pins of one edge, and the router kept
    four met3 spacing violations through 16 iterations. Fix: a fixed
    120 x 120 um die with a 5.5 um ring.

## Measurements

42. **A reference check that hid a planted fault.** The aperture and edges
    post scripts were made to stop with an error when a reference event
    took under 0.7 mV. With the gate sense inverted the references take no
    packet, so the aperture row gave no value instead of failing, and
    signoff's fault check, which needs a row to go from pass to fail,
    counted the fault as missed (clean-clone `.ci/run`, 2026-12-20). Fix:
    the check was taken out again; the fault is caught by outside_pct, which
    reads over 200,000% with the gate inverted.

## Gate rate and the drawn tile

43. **The pixel drew 2.76 uA with the gate running.** The power bench with
    2 ns windows every 20 ns (50 MHz) and the 1 MHz events inside them gave
    2.76 uA at tt against the 2.5 uA limit. The gate inverter, the latch and
    the NOR's W 2 PMOS switched about 21 fC a cycle from VDD. Fix: GATE
    enters the latch with no inverter and the latch's own inverter output
    GLB drives the NOR; 2.19 uA on the schematic (power bench, tt).
44. **The drawn shaper's pulse was 22% long.** As first drawn, T_W was
    0.977 ns at tt against 0.80 ns on the schematic: the ramp node B and the
    detector output A_DLY carry about 36 and 43 ps of T_W per fF of wiring.
    Fix: NOR3, the detector, the drain-side switch, INV1B and INV1 placed
    beside C_D (0.849 ns), then the bank units W 0.82 to 0.86 and INV1B's
    PMOS W 0.84 to 1.26, which put T_W at 0.795 ns at tt and sf_hot back
    under the block's 0.92 ns row (wip configuration of the shaper).
45. **The shaper's VB and GATE left by its side.** On the left edge they
    needed a 1 um channel in the tile, which left the SPAD region 9.95 um
    wide. Fix: both leave by the bottom edge, VB straight down into the
    core's VB bar and GATE into the row band.
46. **Tiles did not abut in y.** A 2 x 2 array of the first tile failed
    capm.11, capm.2b and metal3 spacing: the shaper's MIM ended 0.25 um from
    the next tile's metal3. Fix: 1.15 um above the shaper, a pitch of
    26.6 um (2 x 2 array, KLayout and Magic clean).
47. **The tile measured 30.145 um.** The shaper's VB metal1 reached 0.145 um
    past its left edge, and the pitch row reads the bounding box. Fix: the
    metal1 starts at the via.
48. **A gate edge moved I_DIS by 4%.** With GATE leaving the shaper beside
    VB (met2 side by side for about 6 um), the extracted tile coupled
    0.57 fF from GATE onto VB, about 5 mV a gate edge: an event soon after
    the gate opened took a packet 4.4% larger than one 200 ns later
    (interval bench, tt, previous event in the gate). Fix: GATE leaves the
    shaper midway between P_N and P, 4.3 um from VB; 0.058 fF, and the same
    case reads 0.69%.
49. **The interval bench read a gate edge as part of a step.** GATE couples
    about 10 aF onto STORE in the tile (0.2 mV an edge, cancelling over each
    window). The bench closed each window 10 ns after its last event and
    read STORE 15 ns after it, so every second event of a pair and the last
    lone event carried one edge. Fix: every window holds both samples of
    each event it holds (opens 10 ns before and closes 20 ns after a pair,
    or opens 2 ns before and closes 10 ns after an event whose pair
    partner lies outside).
50. **A narrower NOR PMOS shortened the pulse.** XMPN1 (on GLB) cut from
    W 2 to 1 for the gate rate's charge made X rise later: T_W fell from
    0.798 to 0.753 ns at tt and the smallest step at ff_hot with IREF
    0.4 uA would have come within 6% of 7 mV. Fix: the bank units W 0.86
    to 0.80, T_W 0.807 ns at tt (pulse bench).
51. **The model's steps fell 1% short on the tile.** The model bench set the
    STORE levels below the reset level by .ic with RST low, so VBS sat at
    VB; after a real reset the tie's release leaves VBS 1.6 mV under VB for
    milliseconds, and the step is 1.1% larger (9.797 against 9.691 mV,
    scratch bench at tt). Every level but the first was taken in a state
    that no frame has: `model_step` read 1.03% (limit 1). Fix: the lower
    levels start with VBS by .ic at the value level 0 had after its reset;
    `model_step` 0.66%, `model` 0.80 mV at tt.
52. **The model could not read its ss_cold tables.** On the tile the re-arm
    table at ss_cold held 103 rows against the model's 64, and the run
    stopped. Its fine pair sweep had also run 85 pairs in one replay, which
    took STORE out of its range, so the later shares read as low as -0.64
    of a packet. Fix: tables up to 128 rows; the pair sweeps run in groups
    of 12 pairs, with the coarse sweep in 0.5 ns steps to 7 ns past the
    anode's fall. At ss_cold `model` 0.16 mV and `model_step` 0.97%.
53. **The quench fault stopped the model bench instead of failing a row.**
    With the quench at L 1.5 the anode recovers in about 4 ns, so the pair
    sweep's first intervals came out negative and the photon source
    refused them (make test, 2026-12-21). Fix: no pair is closer than 1 ns,
    the same avalanche; the fault then reads a dead time of 2.9 to 3.8 ns
    against the 5 ns floor at tt and ff_hot (scratch copy with the patch).

## Shared column

54. **The column bench's 1-count frame took no packet.** The frames were
    16.5 us long and the photon train runs every 200 ns from the start of
    the run, so in the second and fourth frames the photons fell 100 ns off
    the window that was to keep one or 48 of them (STORE moved 0.41 mV in
    the 1-count frame). Fix: 16.6 us frames, a whole number of photon
    periods.
55. **The 62 deselected followers of the line took most of the CDS bench's
    time.** As 62 instances the bench ran 71 s at tt against 13 s without
    them, for one sample of 150. Fix: one instance with m = 62, which only
    loads the line; the count error read the same to 0.0002 count.
56. **The first amplifier did not regulate at ss_cold.** With pfet_01v8
    mirror loads a diode needs VSG 1.10 to 1.18 V at 2 uA at ss_cold, which
    at 1.62 V left the input pair in triode at VREF 1.25 V (first-stage gain
    about 0.9). Fix: pfet_01v8_lvt loads and output device, VREF 1.3 V.
57. **With the clamp closed the loop had 38 to 57 degrees of margin.** The
    clamp gives the loop a feedback factor of 1 with C1 on OUT, where the
    read phase has C2/(C1 + C2). Fix: a 260 kohm poly resistor (XRC) in
    series with the clamp switch, so that above about 1 MHz the clamp phase
    feeds back through C2 as the read phase does; one compensation then
    serves both (63 to 76 degrees on the extracted column at the five
    corners, column_ac bench, with item 64's RZ).
58. **An xhigh_po nulling resistor gave a false operating point.** At
    sf_hot the column_step bench converged with the compensation node at
    1e15 V and aborted; the xhigh_po model's resistance turns negative at
    tens of volts. Fix: res_high_po for RZ. XRC keeps xhigh_po, whose
    260 kohm would take 285 um of high_po; the column benches converge with
    it at the five corners.
59. **COL settled too late once the column loaded it.** Every SEL pulse
    lifts COL from ground by up to 1.3 V; through C1 that throws the
    clamped amplifier out of its range, and it comes back through XRC with
    about R x (C1 + C2), 160 ns. COL was 1.4 mV and the amplifier's input
    2.5 mV off at 0.4 us (ff_hot, scratch bench), and the model's per-step
    row read 2.35% on the count frame read at 0.38 us. A 60 kohm XRC settles
    in time but leaves 48.7 degrees with the clamp closed (fs_hot). Fix: the
    signal phase is at least 0.6 us (the sequencer's floor 60 cycles), where
    the input is within 0.013 mV at every corner; the count bench and the
    model's level runs read COL 0.58 us into a 0.6 us SEL pulse.
60. **STORE read 0.35 us after SEL fell was not settled.** Moving the count
    bench's photons to make room for the longer SEL pulse put the STORE read
    0.35 us after SEL fell: the follower's gate charge was not back, and the
    first step read 5.6 mV at ff_hot. Fix: the count period grows from 1 us
    to 1.2 us, so STORE is read 0.55 us after SEL falls as before.
61. **The sequencer bench read every count one low.** A read reset is taken
    with SEL high, so it leaves STORE about 12 mV under the frame's reset
    level (the model now tables it), and the bench's count (reset level less
    signal, over a step) came out one short. Fix: the bench's first frame has
    no windows and serves as its dark frame; later counts take its level
    off.
62. **A fault patch applied only with fuzz.** The tile's LVS fault was
    written before a comment was added above its line, so `git apply`
    refused it and `patch` needed fuzz 1. Fix: its context regenerated.
63. **The loop bench's operating point settled at 1e9 V.** At ff_hot on the
    extracted column the clamp resistor's node N converged at 1.5e9 V and
    OUT at the supply, so the loop never crossed 0 dB; in another run the
    inverter copy for OUT's range settled with OUT at the supply and read
    -30 dB. The xhigh_po model's resistance turns negative some 60 V across
    a segment, and a poor first guess lands there. Fix: every net of that
    resistor starts at VREF by .nodeset in every copy, and each end of OUT's
    range has a deck of its own that starts OUT at its level; a run whose
    OUT is not there fails.
64. **The clamp-closed margin was 0.5 degree on the extraction.** With RZ
    at 36 kohm the extracted column read 60.5 degrees at ss_cold and fs_hot,
    6 to 7 degrees under the schematic (the fingered devices and the
    wiring). A larger clamp resistor (350 kohm) left the first row's input
    0.54 mV off at 0.6 us (ff_hot), and a 4 uA tail gained nothing. Fix: RZ
    40 kohm, two segments of L 20, 63.1 degrees at the worst corner.
65. **The model's per-step row read 1.56% at ff_hot and 1.04% at ss_cold,
    and its OUT 5.55 mV at ss_cold.** With the column on COL, COL falls
    slowly after SEL, and the level runs read STORE 0.55 us after SEL fell,
    0.11 mV before it had settled; the step also falls by about 1% through a
    frame as VBS returns to VB after the tie (DR34); a window that closes
    inside the dead time leaves the next opening 0.8% short at ss_cold; and
    the re-arm and opening tables ended at 19 and 20 ns, where the model
    then took a loss at 200 ns intervals and late in a long gate that the
    transistors do not show. Fix: the level runs read 1.05 us after SEL
    falls; a drift table against the time since RST fell; a held opening
    table; the opening table to 80 ns and the re-arm table to 120 ns, each
    pair's share referred to its place in the window. Per-step 0.37 to
    0.48%, OUT within 3.3 mV (model bench, five corners).

66. **The column's fault patch no longer applied.** Comment lines added
    above the clamp resistor after the clean-clone run moved the patch's
    context, so the blocks' faults check stopped on `patch` and the
    project's CI failed after 139 s. Fix: the context regenerated, and every
    patch in `tests/faults/` dry-run against the tree (`patch -p1
    --dry-run`) after any edit to a file that a patch touches.
67. **CI took 49 minutes, 293 CPU-minutes, against its 30.** The quench
    fault was caught by the dead_time row, so the model bench ran a second
    time at all five corners (943 s of faults); every bench on
    `benches/lib/frame.spice` carried the whole extracted column, 1.65
    times the simulation time of a frame (14.4 s against 8.7 s for one
    mismatch sample at tt); and the start-up bench ran 49 frames over
    148 us to show a step that settles in its first. Fix: a row on the
    shaper bench's re-arm time (SPAD, quench and shaper alone) catches the
    quench fault in the blocks' configuration (2.2 to 4.3 ns against 5 ns);
    the frame loads COL with the column's sink and C1 held at VREF, and
    only the column and CDS benches, the model's column frame and the
    start-up bench hold the whole block; the start-up run has 16 frames.
    The clean-clone run took 22.7 minutes and 164 CPU-minutes, the pixel's
    faults 39 s.
