Design failures
===============

Each failure met while the first cut was built, with its cause and fix. Figures are from `signoff sim` runs of
the bench named (or the block's own bench) at the corner named, on the schematic. Words and figures that a later
note changed are those of their time.

Precharge 0 too short for a back-to-back conversion
---------------------------------------------------
With vtop's time constant at the allowed 150 ns and the comparator at 300 ns, the control test's behavioural ramp
left about 18 mV of the previous conversion's 600 mV drop after 50 counts of precharge 0. The reset flip then moved
about 35 counts later and landed past the 128-count window, so every back-to-back pixel conversion read 1023 and
calibration steps were repeated until calibration took 147 to 155 us. Precharge 0 is now 100 counts. A conversion
takes 18.1 us and calibration ends within 131 us at the slowest allowed vtop and comparator (make test-rtl-slow).

Trim range ran out at ss_cold
-----------------------------
The first bias gave trim 127 at ss_cold, still 3.4% slow, and 5 at ff_hot. The 1 uA NMOS mirror output sat on vbp
(0.49 to 1.03 V) while its diode sat at 0.69 V, and a five-finger iref diode tracked the single-finger outputs only to
about 5% at ss and ff. A native cascode with its gate on the iref pin, and single-finger units throughout, cut the
spread of the sink current from -8%/+9% to -3.5%/+2%. The search now lands at 123 at ss_cold and 22 at ff_hot.

Startup bench read 15 us at tt
------------------------------
Trapezoidal integration rang on the 10 pF ramp, and the sink current alternated by about 1% every other sample. The
startup deck and every deck the ramp bench writes now use Gear integration.

First precharge residual read 348 uV
------------------------------------
The reference level was taken after the precharge switch had opened, so it held that switch's charge injection. It is
now taken before pre falls, and the residual is 3 to 10 uV.

Pixel switch had a gap at mid-supply
------------------------------------
A regular-Vt transmission gate reached 335 kohm at 0.9 V at ss_cold. The pixel switch is now an LVT transmission gate,
at most 11.5 kohm over 0 to 1.2 V at every corner.

First stage too slow and noisy at ff_hot
----------------------------------------
The first pair (LVT, W=1 L=0.5, two fingers a side) with a 2/1 mirror gave 23 dB of loop gain, 94 uV of comparator
noise and a 629 ns full-scale delay at ff_hot, where side B went toward triode. The pair is now L=1 with W=2 fingers,
the mirror 4/2, and the second-stage device an exact copy of the mirror device.

Second stage tripped early
--------------------------
A 2.5 um second-stage device tripped before the first stage balanced (a 5.6 ns delay at ff_hot, which is a systematic
offset). The device now copies the mirror device at the same current.

Coupling attenuations differed by 0.235%
----------------------------------------
With equal Cin and Cramp the ratio of the two attenuations was off by 0.235% against a 0.15% budget. While the ramp
falls the conducting side-A device's source follows gate_a and hides part of its Cgs, so gate_b carries more parasitic
than gate_a. Cramp is drawn 4.7% larger than Cin, and the column bench reads the ratio as 0.079% at tt and -0.091% at ff_hot.
At ss_cold it reads 0.195%, which still misses and stands in the pending list.

Column codes 3.6% low
---------------------
The first column run at tt read 97 for 50 mV and 963 for 500 mV. The trim search and the column bench fed iref
through different source impedances (10 Mohm to ground against 10 Mohm to vdda), which moved the reference by 3.6%
between them. Every bench now uses the same fixture, and the codes read 99 and 995.

Offset bench missed a large offset
----------------------------------
The planted auto-zero wiring fault gave one sample whose trip lay outside the bench's 38 mV sweep, so the row read
no value instead of failing. The sweep now runs from 40 mV above to 40 mV below the auto-zero point.

Full-scale codes 0.5% low with a trim found on the ramp alone
-------------------------------------------------------------
The column bench first took its trim word from a search on the ramp block alone, which makes the ramp fall 0.5 V
in 10 us. With that word the column read 995 for 500 mV and 497 for 250 mV at tt and ss_cold, a gain error of
about 0.5% that is linear in the swing. Calibration on the whole macro lands one word lower at tt (66 against 67),
and with it the same column reads 999, 499 and 99. The stand-in trim therefore missed a gain of the column that the
ramp alone does not have. The comparator delay is not the cause, because it differs by only 6 ns between the reset and
full-scale crossings (headroom bench, and the gate waveforms of the column run). The ramp-side attenuation is not
constant. In the 500 mV signal conversion at tt, gate_b follows the ramp by 0.957 while it is 0.45 V above gate_a,
and by 0.935 close to the crossing, because the gate capacitance of pair side B follows its share of the tail
current. The column and ramp benches now take their word from the macro's own start-up calibration on
transistors, as the model's calibration will, and the ramp bench prints the word found on the ramp alone beside
it.

Binary trim left gaps under mismatch
------------------------------------
Over 30 mismatch samples at tt the binary trim had steps between adjacent words from -0.75% to 1.07% of the slope
(trimstep bench), because the MSB mismatched the sum of the lower bits by about 0.2% of the slope (1 sigma). A
step above 0.46% moves the SAR landing past its share of the slope budget. The stacked l=4 units of the three
lowest bits also came out 19% heavy, and stacks of more than about ten units were still settling 6 us after
their switch closed. The bits are now sub-binary strings of long devices (l = 6 to 20, at most three in series),
weighted 1, 1.82, 3.50, 6.83, 13.1, 25.6 and 49.5 LSB at tt. The landing excess is 0.364 to 0.390% over 30
samples at tt. The LSB grew to 0.37 to 0.39% of the slope, the range is -20.0% to +18.1% of 0.5 uA, and word 68
is nominal.

Smoke deck of the sequencer read code 0
---------------------------------------
The first CI run on a clean clone failed in the picramp_conv smoke deck, which read code 0. Its pixel step and its
read-out were still timed for a 50-count precharge 0, so done had not risen when the code was read. The step now
falls in precharge 2 of the longer sequence and the code is read at 19.1 us, where it reads 100. The Makefile also
fails the smoke target on any FAIL line, not only on ngspice's exit code.

Start level of the ramp carried the vtop chain's noise
------------------------------------------------------
The noise bench of the first cut drove the comparator from an ideal ramp, so no bench saw the ramp's own noise.
Run on the real bias and ramp, the start levels of precharges 1 and 2, 2.28 us apart, differ by 2416 uV rms at tt
(noise bench, `signoff sim signoff/picramp.toml noise --corner tt` on the first-cut bias), seven times the noise
row. Every mirror's current noise in the vtop chain appears across the 1.13 Mohm resistor, and the follower passes
it to the ramp. The follower's gate is now held on 0.3 pF while track is low, from the end of precharge 0 until the
next conversion, so both precharges copy one sample.

Sink noise at full scale
------------------------
On the same run the sink's current noise put 114 uV rms on the ramp at the crossing for a 50 mV swing and 498 uV at
full scale, mostly flicker noise of the small devices that set vbn (1 uA NMOS output w=1 l=2, vbp units w=4 l=1,
iref diodes w=1 l=2). The sink's chain now has its own long mirror (4/16 NMOS units, 8/16 PMOS pair), which
brings the full-scale term to about 190 uV at every corner.

Attenuation ratio read through the comparator's approach
--------------------------------------------------------
The column bench took the ramp-side attenuation from gate_b against the ramp over the reset conversion, ending 20
counts before the flip. On the drawn core it read 0.884 against 0.922 on the input side, an error of 4.29% at tt
(column bench on the extracted core, before the change below), while the codes were 100, 500 and 1001 and the
calibrated ramp was only 0.55% slow (ramp bench). Near the crossing the first stage is linear, and about 0.8 fF
of drawn coupling from drain_b to gate_b, multiplied by its gain, slows gate_b. That approach is the same in both
conversions and cancels in the CDS result. The bench now takes the ratio from the conversion itself: the signal
conversion's extra time over the reset one, times the ramp's slope over that time, per volt of pixel swing. On
the same run it reads -0.32% at tt, and the first-cut schematic reads -0.16% where the old measure gave +0.10%.

Second stage coupled back onto gate_b in the first drawing
-----------------------------------------------------------
In the first drawing of the core, 36 aF from the second stage's output to gate_b, multiplied by the stage's gain
of several thousand, lifted the extracted ramp attenuation at the crossing to 1.42. The script now keeps every
piece of the stage net more than 8.5 um from gate_b's wiring, beyond Magic's 8 um coupling halo, and the extracted
netlist has no stage-to-gate coupling.

Planted auto-zero fault lost once the core was drawn
-----------------------------------------------------
The fault that wires the side B auto-zero switch to drain_a patched only the schematic. Once every bench simulates
the extracted core, that patch no longer changes what is simulated. It now makes the same slip in the drawing, on
a met2 track of its own, so LVS still matches. At nominal both sides are alike and the offset reads -0.70 mV
against -0.68 mV clean, so only the 30 mismatch samples show it (3 sigma about the mean -27.7 mV against plus or
minus 4 mV).

Matched trim units against start-up
-----------------------------------
Units sized for the step (3/16, about 1.4% mismatch each, 703 of them with the fixed part and the vbn diode) put
about 100 to 140 pF on vbn. A unit's gate capacitance over its 46 nS transconductance is 3 to 4 us, so a plain
0.5 uA diode settles vbn in about 60 us against the 10 us start-up row, and smaller units bring back the step
failure. A native follower from the diode's drain onto vbn went into a relaxation oscillation of about 16 us at
power-up, because the diode units in triode coupled vbn into the drain node and the follower could pull the line
down only with its bias current.

Start-up bench passed a line still moving
-----------------------------------------
With the matched-unit trim, the start-up bench read 3.6 us at tt while vbn was still at 0.106 V of its 0.397 V at
the end of the 16 us run, because settling was judged against the run's own last sample. The bench now also
reads the drift of the sink and bias currents and of vtop over the last 2 us, and leaves settle_us unprinted,
so the row fails, when any moves by more than 0.1%. On the final bias the drift is under 0.006% at every corner.

Sink 3% low at ss_cold
----------------------
With the sink's chain on long uncascoded mirrors, the sink at word 64 read 484 nA against 500 nA at ss_cold (DC
deck of the bias and ramp at trim 64). The feed device's drain sat at 0.35 V against its diode's 0.69 V, and the
PMOS copy's Vsd differed from its diode's, which cost 1.5% and 0.4%. A native cascode on the feed device and
vbpc cascodes on both PMOS sides bring the sink to 487 to 489 nA at all three corners (trimstep bench), of which
1.4% is the 10 Mohm source resistance of the benches' reference current.

Driver of the vbn line was unstable
-----------------------------------
A follower that drove the vbn line from the diode's drain, with the diode's gate on the line, gave a phase margin
of -35 to -80 degrees at every corner (Middlebrook loop-gain run of the bias). Each 3/16 unit's drain charge
moves with its gate (Cdg about 52 fF against gm about 38 nS), which puts a right-half-plane zero near 120 kHz
into any loop that senses the diode's drain, and the cascode node adds a pole near 1 MHz. The driver was taken
out and the sink went back to the first cut's sub-binary trim, whose few long devices settle vbn in 3.5 us.

Longer fixed sink moved the trim weights
----------------------------------------
To cut the sink's flicker noise at full scale, the vbn diode and the fixed part were drawn at 2/8 fingers in place
of 1/4 at the same W/L. The full-scale sink term fell from 249 to 219 uV at ff_hot, but the long devices carry more
at one Vgs, so vbn fell, the trim bits lost current against the fixed part, the LSB shrank to 0.27% and the range
to plus or minus 13% (trimstep bench at tt, nominal word 108). The change was reverted, and Cin and Cramp grew by
25% instead to bring the total at full scale under 350 uV.

Model's crossing level went stale
---------------------------------
The first model planned each comparator crossing over a 2 us horizon. When a precharge settled inside that
horizon, the crossing level was not recomputed, so at the next wake the ramp jumped back to an older level. Some
conversions then started their drop from about 1.18 V, missed the reset flip and gave code 1023 (a short
repro in the logic bench's run folder read 0.959 V after 4 us of precharge, against 1.210 V). The crossing search
now sets the level when it stops on a settled precharge too, and the logic bench's back-to-back and random
sequences cover it.

A precharge window does not show the gates' leakage
---------------------------------------------------
The first parameter extraction fitted the drift of gate_a against gate_b in the last 400 ns of precharges 1 and
2 and took it as leakage, about -490 V/s at tt. Carried into the model, it moved the conversion ratio at 50 mV
to 0.967, while the crossings of the same run put it at 0.9995. The window sits too close to the comparator's
flip and the ramp's return to show a leakage that holds for a whole conversion. The extraction now takes the
ratio straight from the crossings, and the leakage table comes from the hold bench (benches/hold.sp), which
holds the gates for a whole conversion time with the ramp still.

Held follower gate without an operating point
---------------------------------------------
In the noise bench the ramp copy for the start level holds the follower's gate (track low), and the gate then
had no DC path. The operating point left it at its leakage level, 1.70 V against 1.29 V when tracking at tt, and
vtop at 1.52 V against 1.18 V, so the start-level term was taken with the follower at the wrong Vds. The supply
bench, built on the same copy, showed it first (its start-level coupling fell from 0.096 to 0.072 V/V at 100 kHz
once fixed). A silent 10 Gohm resistor from the held gate to its tracking node now gives both benches the
tracked operating point, and passes nothing above 100 Hz. The start-level term moved from 46.1 to 44.6 uV at tt.

Larger fixed sink left ff_hot at the edge
-----------------------------------------
To keep three sigma of the sink's mismatch inside the trim range at ss_cold, the fixed part grew from 32 to 34
units. The model's calibration then landed at words 54, 100 and 16 (tt, ss_cold, ff_hot), with three sigma
inside the range at both ends, and the largest landing step over 30 samples fell to 0.364 to 0.373%. But in the
CI run of that change (commit 3ee97de) the column at ff_hot converted 50, 250 and 500 mV to 99, 498 and 998, at the lower edge
of the code rows, where the model's calibration left the slope 0.2% fast (ramp bench), and noise_total_fs rose
to 347 uV at ff_hot, because the noise bench takes the sink at word 64, which now carried 5% more. The fixed
part went back to 32 units, and the range at ss_cold stays open.

Model sweep stopped short of the top code
-----------------------------------------
In the CI run of commit 3ee97de the planted sink fault was not caught. At ff_hot the faulty sink ran about 10%
fast, its calibration ran out of trim range, and the model bench's sweep, which ended at 514 mV, never reached
code 1023, so the bench failed to measure and the inl row had no value there. The sweep now runs to 600 mV, 20%
past full scale, and the fault moves the INL to 6.2 LSB at ff_hot (model bench on a patched copy) and is caught
in the CI run of commit 50bd61c.

Noise bench took the sink at word 64 on 10.3 pF
-----------------------------------------------
The noise bench set the sink to word 64 at every corner and integrated its current noise over a fixed 10.3 pF,
with 300 fF for one column's load. The calibration instead sets the sink to the ramp node's capacitance times
50 mV/us, and that capacitance follows the corner's MIM capacitance: 10.08 pF at tt, 11.32 pF at ss_cold and
8.92 pF at ff_hot once one column is loaded as in the model's fall bench (Cramp into its gate node, about 80 fF in
all). The noise and supply benches now measure the node's capacitance with an .ac run, find the word by the same
MSB-down search on op runs, and integrate over that capacitance. With the fixed part at 33 units and a finger, and
the chain still at 0.5 uA, noise_total_fs then read 324.8, 308.0 and 348.2 uV (tt, ss_cold, ff_hot), and the same
deck run by ngspice outside signoff read 350.2 uV at ff_hot, because its search landed on word 21 rather than 17,
with the same current within 0.05%: the sub-binary word is not monotonic, so neighbouring words with equal current
put different bits, and different noise, in the sink. A breakdown of the sink's noise at ff_hot and full scale
gave the fixed part 21,900 uV^2, the vbn diode 20,400 and the chain's 0.5 uA NMOS copy 17,300, of 69,300 in all,
mostly white noise. Each step of the mirror chain adds its white noise scaled by the sink's share of its current,
so the chain now runs at 2 uA, four times the sink's current, on four times the units at the same densities.
noise_total_fs is now 270.3, 248.0 and 299.4 uV, and the analog power 44.1 uW at tt (was 38.7). These figures come
from `signoff sim signoff/picramp.toml noise --corner tt,ss_cold,ff_hot` on the working tree before its commit.

Trim range at ss_cold closed
----------------------------
The sink's current at word 64 spread by 1.5 to 1.8% at one sigma over 30 samples, about six words at ss_cold, where
the calibration lands near word 116; three sigma reached past word 127. The trimstep bench now prints the word, as
a fraction, at which the sink meets the ramp node's capacitance times 50 mV/us (73.5, 116.7 and 30.4 on the old
sink, against 73, 116 and 32 from the model's calibration), and the project row trim_word_range holds its
three-sigma spread over 30 samples inside 0 to 127 at every corner. Two changes close it: the fixed part grew from 32
units to 33 and one finger at l=8, which moves the target words to 57.5, 104.4 and 17.2 and centres them (the
model's calibration gives 57, 104 and 18), and the chain at four
times the units (above) cut the word's sigma from 5.5 to 3.1 words at tt and from 5.6 to 3.4 at ss_cold. Three
sigma now spans words 93.7 to 114.2 at ss_cold and 9.1 to 24.0 at ff_hot (trimstep bench, --samples 30 at each
corner, on the working tree before its commit). The 34-unit attempt above left more range at ss_cold but only
about one word past three sigma at ff_hot.

Attenuation ratio at 50 mV moved with the sink's chain
------------------------------------------------------
With the chain at four times the sink's current, the column bench's attenuation figure at ss_cold read -0.1625%
at 50 mV (-0.133% at full scale), against -0.1443% before, and -0.1500% at ff_hot, so the row misses by 0.0125%
there. The figure is not numerical scatter: the same runs with reltol 1e-5 in place of 1e-4 read -0.1624% and
-0.1439% (column bench at ss_cold on both designs). The flip times show its parts at ss_cold and 50 mV: the
signal conversion's comparator delay is 0.93 ns shorter than the reset conversion's (-0.09%), on both designs;
the rest is the coupling ratio (about -0.05%) and the ramp's own run from the reset flip level, which differs
between the two conversions by a few uV (+3 uV on the old chain, -7 uV on the new). That last part follows the
sink's response to the comparator's flips between the two conversions. Column runs at ss_cold, each one change on
the four-fold chain: vbn with 2 pF (-0.1596%) or 10 pF (-0.1590%) to ground; pf with 10 pF to vdda (-0.1622%);
vbnc with 2 pF (-0.2213%); vbp with 2 pF (-0.1957%); vbpc with 2 pF (-0.1622%); the chain's PMOS cascodes at
their old width (-0.1503%); the vbn diode's cascode at its old width (-0.1637%); the chain at twice the current
(-0.1549%); vbnc fed from the chain's own mirror instead of vbp (-0.2363%, and -0.2074% at tt, -0.1995% at
ff_hot). The old ramp on the new chain read -0.1522%, the new ramp on the old chain -0.1377%. Centring the coupling
ratio with Cramp cannot help, because at ff_hot the comparator's delay spreads the figure from -0.150% at 50 mV to
+0.140% at full scale, 0.29% of the 0.30% window. The four-fold chain stays, since the old one leaves
noise_total_fs at 348.2 to 350.2 uV at ff_hot, and the row stands open in signoff/pending with its figure. Its
fix lies in the comparator: a delay that depends less on the input level.

Unary trim: more than 100 ports on the ramp
-------------------------------------------
The first netlist of the unary ramp passed its 127 unit lines as ports, and the ramp then sank 33.6 uA from its
1.0 V hold at every word: vccd and vssd, the last ports, were left unconnected inside, so the precharge gate sat
open. ngspice 45 drops every subcircuit port past the 100th without a message (an inverter behind 97 dummy ports
works, behind 98 it floats). The 127 lines are now global nets, declared in the ramp's generated netlist and in
the benches' line drivers, and a test fails any subcircuit in spice/ or benches/lib/ with more than 100 ports.

Unary trim: the d_cosim shim and ports wider than 32 bits
---------------------------------------------------------
vlnggen's shim cannot compile an output port wider than 64 bits, and on a 64-bit port it copies the low word into
the high word (a port set to 7 came out with bits 32 to 34 set as well). With every output port 32 bits or
narrower it passes them in declaration order, so the control's wrapper carries the 127 lines on four 32-bit ports
after the pin vector, and the build checks that order.

Unary trim: unit current against the fixed part
-----------------------------------------------
At the old vbn a w=1 l=20 unit carries 2.9 nA against the 1.56 nA step. The vbn diode became 352 single fingers of
w=1 l=4 (was one device of 160 fingers), so vbn fell by about 4 mV at tt and the unit carries 1.56 nA. The fixed
part is 72 of the same fingers, 405 nA at every corner. Built with nf, the fingers shift with the corners by a
different width term of the kit's threshold model than the single-finger units, so both are single fingers with
m and mult. The units still run 8% high at ss_cold and 8% low at ff_hot against the short fixed part (op runs of
bias and ramp at words 0, 64 and 127), which happens to follow the ramp capacitor's corner.

Unary trim: landing error across the whole range
------------------------------------------------
Taken over every target from word 0 to word 127, the landing's slow side is largest at word 0, where one unit is
0.38 to 0.42% of the sink: 0.28% at tt and 0.34% at ss_cold over 30 samples (trimstep bench,
landing_slow_range_max_pct), past the 0.30% row. A corner's calibration only reaches the words around its target
(three sigma of the chain is about 8 words), so the row takes the landing over the target word and 16 words either
side, and the whole-range figure is printed beside it.

vdda ripple through the vtop follower's drain
---------------------------------------------
With the follower's drain on vdda, 1 mV on vdda moved a full-scale result by 152, 166 and 149 uV at tt, ss_cold and
ff_hot (supply bench). The follower passed about 8% of the ripple to vtop, about 60% of it through its output
conductance and the rest through its gate-drain overlap onto the held gate. A native cascode now feeds the drain,
its gate holding a sample of vdda on 0.6 pF taken while the follower's gate tracks. On the sub-binary ramp that
gave 23.6, 35.6 and 24.7 uV per mV; on the unary ramp the supply bench reads 23.3, 42.6 and 24.4 uV. An RC filter on
the drain would need hundreds of pF to beat the CDS weight, which peaks near 220 kHz, and a cascode gated from vg
has no headroom at ss_cold. A native cascode cannot be made longer than the follower's l=0.9: the kit's
nfet_03v3_nvt has bins from l=0.5 to 0.9 only, and l=2 stopped the run with 'could not find a valid modelname'.

The cascoded drain raised the start-level noise
-----------------------------------------------
With the cascode, the follower's drain follows vtop, so the follower no longer lowers vtop's impedance through its
output conductance: 8.39 to 8.90 kohm at 1 kHz in the noise bench's start copy, and ramp_start_uv rose from 44.45 to
45.45 uV at tt. A 2 to 4 uA bleed from the drain (45.18 and 44.94 uV) and a cascode of twice the width (45.38 uV)
won too little back. A hold of 0.6 pF in place of 0.3 pF lets less of vtop back onto the gate through Cgs and gave
44.07 uV.

A larger hold slowed start-up
-----------------------------
While tracking, the hold capacitor loads vg through the resistor string. With 0.6 pF on the 1.13 Mohm string,
bias_startup at ss_cold went from 4.8 to 7.8 us, since the ramp node's 10 pF draws C dvtop/dt until vtop settles.
The replica now runs at 2 uA into eight 70 kohm segments (565 kohm), which keeps vt0 and the 0.34 us time constant,
and start-up reads 4.7 us at ss_cold.

The held gate's droop had hidden part of the attenuation figure at tt
---------------------------------------------------------------------
Leakage lifted the held vtop about 9 uV between the two precharges at tt, which adds about +0.018% to ramp volts per
pixel volt at 50 mV. Halving the droop with the 0.6 pF hold moved the column bench's attenuation figure at tt from
-0.142 to -0.152% on the sub-binary ramp, with the full-scale figure unchanged.

A stale d_cosim model after a failed build
------------------------------------------
When the check of vlnggen's port order failed, the previous shared object stayed in place and the next make reported
it up to date. The cosim rule now deletes its target before it builds.

The calibration code decides either way near the threshold
----------------------------------------------------------
The half-count capture reads a code up to half a count either side, so the threshold of 998.5 counts decides either
way for codes between 998.0 and 999.0, depending on where the flip falls against the clock. A control test with the
target at 998.40 counts landed differently with the default and the slowest comparator and vtop. The threshold
cases of the control test now sit outside that band (997.4, 997.9, 998.6 and 999.1 counts).

Benches ran past their time limits
----------------------------------
With the 127 units the model bench did not finish within its 25 minutes and selfcal within its 30 minutes at tt
(`signoff sim` runs of each, stopped by signoff). Each transient of the column runs about 2.1 times slower, so the
limits are now 80 minutes for selfcal and the column bench, 50 for the model and ramp benches, 20 for power and 15
for the flow. In the CI run of 738d98e selfcal took 47 minutes and the column bench 42 to 46.

Every point of the sink's dc sweep needs gmin stepping
------------------------------------------------------
The sink's dc sweeps of the ramp level (model parameters and the ramp bench's headroom) took 2 minutes and about 5
minutes a corner, because ngspice starts gmin stepping at every point. The sub-binary ramp did the same (1.2
minutes for the model's sweep), so it is not new, only slower. The sweeps now step by 10 mV and 5 mV (were 5 mV
and 2 mV), and the knee and the level scales are interpolated between points as before. Its cause was not looked
for.

Attenuation figure at 50 mV moved with the unary sink
-----------------------------------------------------
On the unary sink the column bench's attenuation figure at 50 mV reads +0.114, +0.176 and +0.143% at tt, ss_cold
and ff_hot (ramp volts per pixel volt 1.0011, 1.0018 and 0.9997), against -0.142, -0.163 and -0.150% on the
sub-binary sink, while the full-scale figure stayed at 0.9990, 0.9990 and 1.0014 (validation run and CI run of
738d98e). A move of +0.26% at 50 mV is about 2.6 ns of flip time or 130 uV of ramp between the two conversions.

The cause is in the bench, not the circuit. We read the column waveforms of the CI run of 738d98e at ss_cold and
compared the ramp in the two conversions at the same time after run. The comparator kicks the ramp down through
Cramp while it decides: the ramp leaves its straight line at the input crossing and is about 180 uV low at the
flip, 120 ns later. The bench took the slope between the signal conversion's extra start and its flip, so the kick
at the flip, which has no counterpart at the extra start, was read as 180 uV more ramp, +0.37% at 50 mV and
+0.04% at full scale. The flip has already been decided when the kick comes, so the counts do not see it. On the
same waveforms the ramp's drop between the two input crossings gives 0.9994 ramp volts per pixel volt at 50 mV and
at full scale, and the flip comes 0.92 ns (50 mV) and 8.3 ns (full scale) sooner after the crossing in the signal
conversion than in the reset one, which is -0.09% and -0.08%.

The bench now ends its slope window 300 ns before the flip. On the same waveforms that reads -0.159, -0.185 and
-0.171% at 50 mV and -0.113, -0.136 and +0.145% at full scale, so the row still failed at every corner on the old
sizes. Its fix is the ratio of Cramp to Cin, set again on the extracted core, and the comparator's delay match at
every corner, which the search now constrains. Why the sub-binary sink read the kick differently was not looked
into, because its waveforms are gone.

The search's first delay constraint had no answer
-------------------------------------------------
The first form of the comparator's delay constraint bounded each delay term (50 mV and full scale against the
reset crossing) to 0.1% at every corner. The 50 mV term alone reads -0.09 to -0.17% at the ten corners for every
comparator tried, the hand design's among them, because the flip comes about 1 ns sooner when the ramp starts
further from the crossing. That part is common to every corner and Cramp's ratio to Cin takes it out, so the
constraint now bounds the spread of all twenty terms to 0.25%. The hand design spreads over 0.57%, the winner
over 0.18% (its ten corners rerun from search/run.py's decks after the search).

The search's landing was judged at both MIM corners everywhere
--------------------------------------------------------------
The first form of the sink's landing constraint took the worst of the low, nominal and high MIM corners at every
process corner, and added a step of the mean plus 3.2 sigma at the window's lowest word. No sink held it: at the
low MIM corner the calibrated sink is 12% smaller and a unit a larger share of it. The trim_landing row judges
each corner at its own MIM corner (ss with high, ff with low), so the search now does the same, and it tops up
its six simulated samples to the bench's 30 by drawing units from them instead of adding a tail step. On the
hand sink at ss_cold this gives 0.237% against trimstep's 0.228%.

Sink decks with series units ran out of memory
----------------------------------------------
With the trim unit allowed to be a string of up to three devices, a sink deck of eight samples held about 4,000
devices with the kit's mismatch, each with its own model card, and took up to 4 GB. The kernel ended one such
ngspice run while six others shared the machine's 23 GB. The unit is now one device, which also keeps the
ramp's device count and so CI's time where it was, and the deck holds six samples (about 1.4 GB).

Redrawn core shorted vpix to vdda
---------------------------------
At the search's sizes the first Magic run failed its LVS with vpix and vdda shorted, and with metal 2 and metal 3
spacing errors. The longer pair widened row P, so its left tail unit reached under the bottom node's metal 2
wire from the mux's PMOS switch. The mux now moves left by as much as row P grows past it, and the core passes
DRC and LVS at the hand and the searched sizes.

A second column on the ramp read as crosstalk
---------------------------------------------
The first two-column decks compared each column with a deck that held it alone on the ramp. A second column's
static load (80 fF, mostly its Cramp's bottom plate and the line) slows the ramp by 0.9% at the word that the
model calibrated on one column, so every full-scale code read 9 to 11 LSB high against the column alone. A chip
calibrates with every column on the ramp, so that part is not crosstalk. The other column now stays on the ramp
in the reference deck, with its pixel dropped 0.7 V after auto-zero so that it never flips, as every column sits
during calibration. Exploratory runs of the decks at tt and ff_hot, on the extracted netlists of the CI run of
d85a63e with the calibrated words of that run (62 and 14).

Two d_cosim instances of one model crashed ngspice
--------------------------------------------------
A first stand-in for the two-column control put two picramp_conv_cosim instances in one deck. ngspice stopped with
a segmentation fault at the start of the transient, in every deck that held both. The two columns' captures are
now one Verilator model (picramp_pair_cosim) behind one d_cosim instance.

A flipped column loads the ramp more and more
---------------------------------------------
With both columns on the ramp, a full-scale conversion reads 3.1 LSB high when the other column flips about 800
counts earlier (3.13 LSB at tt, 3.16 at ff_hot, same exploratory runs). The kick of the other column's decision is
small (56 uV, 0.6 fC, about 0.1 LSB). The rest is load: after its flip the other column's gate_b keeps following
the ramp down, 0.4 V past its crossing by full scale, and its pair device goes from near balance into strong
inversion. Gate B's share of the ramp falls from 0.84 before that column's flip to 0.72 near full scale, so the
column's load on the ramp grows by 15 fF within 2 us and by about 30 fF over the conversion, and the ramp reaches
the full-scale crossing 1.4 mV late. The searched pair (w=3.48 l=1.5, two fingers a side, 10.4 um2 a side) has
2.6 times the gate area of the hand pair (w=2 l=1, 4 um2 a side) on which the plan's estimate of +0.5 LSB of load
and +0.3 LSB of kick was made. The crosstalk row stays open. The fix belongs in the comparator: a first stage that its column's capture turns
off once it has flipped keeps the pair device near cut-off, so the load stays as it was before the flip, and the
search then needs the gate side's load change as a constraint.

A first stage turned off after its flip, as an experiment
---------------------------------------------------------
To see whether the crosstalk fix belongs in the comparator, a copy of the extracted tt netlist was given a PMOS
switch (w=8 l=0.15) between the tail units and the pair, opened by an ideal latch that each column's own flip
set and the end of the run cleared, in place of the capture's output that the product would use. The
crosstalk decks at tt then read 0.87 LSB (3.13 without it). The flipped column's load now falls by 14.5 fF
instead of growing, and the switch-off itself kicks the ramp down by 3.4 fC, which moves the 50 mV column's
reset conversion by 0.28 LSB. So the fix works in direction and size but overshoots. A tail that drops to a
fraction of its current might land between the two. A second run with one of the eight tail units left on read
1.80 LSB (load +6.2 fF, kick -2.2 fC), so a partial tail keeps most of the growing load. A slower switch-off
would not help, because the kick is the charge that the tail node's fall couples onto the ramp, and the ramp,
driven by the sink alone during the run, keeps it however slowly it comes. Cancelling that charge, for example
with a small capacitor from the switch's gate line to gate_b that injects the opposite charge as it switches, is
the next thing to try over the corners. Both are experiments on a copy with an ideal latch, not product
circuits, and the row stays open until the comparator and its layout carry the switch and the capture drives it.

Gray-to-binary chain failed setup at the slow corner
----------------------------------------------------
The column's first Gray-to-binary conversion was a chain, each bit the XOR of its Gray bit and the binary bit
above it, so ten XORs stood in front of the code's subtractor. The flow bench read -0.43 ns of setup slack at the
slow corner (ss, 100 C, 1.60 V) with the 5% derate. Each binary bit is now its own reduction of the Gray bits
above it, which synthesis builds as shallow trees, and the routed control keeps 0.70 ns of setup slack there
(flow bench in the CI run of 94ef276).

Full-scale flip late hot at low supply with the slow PMOS
---------------------------------------------------------
At fs, 1.62 V, 85 C the searched comparator's low-Vt pair kept 0.17 V of Vsd at the full-scale crossing, and its
full-scale flip came 232 ns after the crossing against 146 ns at the reset crossing (headroom bench on the
extracted core of 8609a0f). With its body effect the pair's threshold there is about 0.44 V, no more than the 0.44 V
by which the gates fall at full scale, so the pair reached the edge of triode and the first stage lost most of
its gain at that common mode. Calibration reads only the full-scale point and put the extra delay into the
slope. The column, ramp and model benches at that corner (signoff sim on the extracted core of 8609a0f, outside
CI) read an attenuation ratio of +1.07 and +0.96% with high and low R and C, codes of 498 and 496 at 250 mV and
1005 and 1001 at 500 mV, a ramp 0.59 and 0.95% fast, and INL 1.28 and 1.10 LSB (3.07 and 1.72 LSB against the
ideal 0.5 mV per LSB). With high R and C the model's calibration also ran to the top of the trim, word 127. No
bench had run that corner: the search pairs 1.62 V with -20 C, and the crossings ran ff but not fs hot at low
supply, and only the block benches.

Resizing the pair could not mend it. Operating-point runs of a pfet_01v8_lvt at 2 uA (scratch decks on the kit's
models, outside the project's benches) with its gate 0.44 V under its drain, from w/l 1/8 to 14/1.5 at fs, 1.62 V, 85 C, kept the same small margin, because in saturation
the margin is the threshold less the gate's drop whatever the current density, and a regular-Vt pair needs 1.17 V of Vsg
at ss_cold, which would leave the tail nothing. The first stage now has a level shift in each side's mirror
path: a vbp unit feeds 1 uA into a 200 kohm poly string from drain_a (and drain_b) down to the pair's drain,
and the mirror's gate sits at the top of the string. Auto-zero still leaves the gates at the mirror's level, so
the tail's room at ss_cold is unchanged, while the pair's drains sit 0.2 V lower. On the extracted core the pair
keeps 0.39 and 0.34 V at that crossing, the full-scale flip comes 8 and 17 ns before the reset flip's delay
instead of 86 ns after it, and the column, ramp and model benches read the ramp 0.20% fast and 0.05% slow, the
codes 100, 500 and 1000 and 100, 501 and 1002, and INL 0.34 and 0.35 LSB (make crossings on ec4191c,
doc/corners.rst).

A wider mirror for the level shift cost phase margin
----------------------------------------------------
The level shift's 1 uA adds half again to each mirror device's current, so the first version widened the
mirror by 1.5 to keep its level. On the schematic the auto-zero loop's phase margin fell from 86 to 89 degrees
to 60 to 69 with strings of 100 to 200 kohm (azloop bench with --schematic on the working tree over 8609a0f, at
tt, ss_cold, ff_hot and the fs and ff crossings at 1.62 V), and the delays grew by 14 to 21 ns. The mirror keeps its searched size, which raises the gates' auto-zero level by about 12 mV and costs
the tail 9 mV of its room at ss_cold (0.247 V against the row's 0.15 V).

The level shift let a vdda ripple through
-----------------------------------------
With the level shift alone, a 1 mV vdda ripple moved a full-scale result by 85.0 uV at ss_cold and 44.6 uV at
tt, against 54.8 and 25.1 uV without it (supply bench with --schematic on the working tree over 8609a0f), almost all of it near 10 MHz. Side B's
string sits between the pair's high-impedance drain and the output, and the capacitance on the pair's side of it
added a pole to the path that cancels the ripple. A capacitor of about 130 fF across side B's string only (MIM,
8 by 8 um) ties the two ends together above a few MHz. On the schematic it brought the ripple to 43.2 and 22.9 uV,
and on the extracted core to 25.0, 30.4 and 26.7 uV at tt, ss_cold and ff_hot (signoff sim of the supply bench on
ec4191c, outside CI). A capacitor across side A's string instead made it worse, 116 uV at ss_cold on the
schematic. The bypass also lifts the auto-zero loop's phase margin to 87 to 105 degrees over the corners and
crossings.

Model parameters from the whole column set CI's time
----------------------------------------------------
The model's comparator parameters came from three conversions of the whole column with the control in d_cosim,
23 minutes of one core at tt, and the model bench took 32.6 minutes, which made the model-moving planted fault
the longest part of CI. The clock's edges and the ramp's 127 units set that time, and neither bears on the
comparator's offset, delays or conversion ratios. The block deck that replaced it, the core and bias against a
bench ramp with the sequencer's lines as PWL sources, took 18 s on the same core, moved the ratios by at most
0.005%, the delays by at most 0.8 ns and the offset by 3 uV, and left the calibrated words at 62, 106 and 14
(model bench at each corner on the core of 8609a0f, outside CI).

Level-shift strips under the coupling capacitors went unextracted
-----------------------------------------------------------------
The first drawing of the level shift put both resistor strings across the top of the core, under Cin, Cramp and
the side B bypass. Magic's sky130A rules leave resistor poly out of every coupling calculation, so the extracted
netlist held nothing between the strips, which carry the first stage's drains and its output, and the bottom
plates, which are the pixel's bottom node and the shared ramp. By the kit's metal-to-poly figures that is about
1 fF a side. A grounded met2 shield now lies between the strips and the plates, with the same shape under Cin and
Cramp. The coupling from the plates goes to vssa and is extracted, which adds about 8 fF to the ramp and to the
bottom node and 0.03 fF to each gate (signoff extract of the drawn core before and after).
