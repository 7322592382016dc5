Design failures
===============

Each entry is a failure met while the first cut of keamatch was designed, with its cause and the fix that went in.

Device sizes gave no model
--------------------------

Every device written with unit suffixes (``w=0.6u``) failed with "could not find a valid modelname". The kit sets ``.option scale=1e-6``, so the suffix made the width a millionth of a micrometre. Widths, lengths and perimeters are now plain numbers in micrometres and junction areas plain numbers in square micrometres. Note that ``ad=0.29p`` fails silently under the same scale and gives no junction capacitance at all. The lvt compare devices also sat on a bin edge at L = 0.5 um, so they use L = 0.55 um.

Charge bias collapsed
---------------------

BIAS fell to about 0.3 V and the row chargers ran without limit. One replica match device in saturation carried about 90 uA into a weak pfet_01v8 diode whose threshold is near 0.9 V in this kit. charge_reference now stacks four replica match devices in series and mirrors through lvt p-channel devices.

Charge bias settled too slowly
------------------------------

BIAS could not settle on the gates of sixteen rows within the start of the evaluate phase. A transmission gate now holds BIAS on the rows' gates through the reset phase, so each search starts from the last level.

Comparator offset from a triode input pair
------------------------------------------

One comparator tripped about 130 mV away from its reference. Its input pair sat in triode because the n-channel diode load needed about 0.88 V. The loads are now lvt devices, the SML comparator uses a standard-threshold p-channel pair and the ML comparator an lvt pair.

Match never declared
--------------------

The match rail never rose. The second reference, precharged to VDD, took over 1 ns to settle, and a replica stack gated at G did not conduct at its top. The reference stack is now gated at VDD and starts from ground, with mirror ratios that hold both comparator outputs low at balance.

False miss kick in the match case
---------------------------------

In an all-match search the miss comparator output rose to about 0.29 V, because the lower reference of about 0.05 V was too close to the SML leakage rise. The bottom device of the reference stack was lengthened (L = 1.5 um), which raised the reference. This also slowed the search at tt from 1.26 to 1.48 ns to 1.63 to 1.72 ns.

Supply current rang in the search bench
---------------------------------------

The sense amplifier's supply current rang by about 6 uA after the decision with trapezoidal integration, which made the charge-current sample meaningless. The search benches use Gear integration.

Search-line driver too slow
---------------------------

The first sl_driver took 0.77 ns at tt to settle SL. The final stage grew in three steps (1.5/3.0, then a narrower feedback device, then 2.0/4.5 with larger buffers), giving 0.56 ns at tt and 0.81 ns at ss_cold into the real column load.

False word-line glitch
----------------------

The row decoder bench reported a 48 mV glitch on an unselected word line at ss_cold. It was the selected line's own falling tail inside the measurement window. The window was moved, and the circuit was left as it was.

Read sense trip point
---------------------

The read sense inverter was sized for a trip point near 0.6 VDD, but a DC sweep shows 0.51 VDD (0.92 V at tt). Wider plain p-channel pull-ups barely move it. Reads have margin at every corner, so the inverter was kept and its comment corrected.

Whole-core runs too slow
------------------------

The first search_energy run did not finish 168 ns in 25 minutes, and the first macro_test runs at tt hit the 60-minute limit. The operating point of the whole core (about 5,300 devices) alone took over 12 minutes with ngspice's default solver, against 47 s with KLU. The whole-core benches now use KLU and Gear integration. macro_test also runs at reltol 5e-3 with a 400 ps largest step and trtol 7, and so takes about 40 CPU-minutes at 125 MHz.

First search after idle fails at 200 MHz
----------------------------------------

macro_test at tt and 200 MHz failed its first three searches, which follow 32 writes and reads. BIAS floats between searches and had never been driven, so the ML chargers started far from their current and no rail rose within the 2.5 ns evaluate phase. A reference that runs all the time fixes the first search but slows the all-match decision to 5.4 ns, because the sense amplifier's thresholds follow the level that BIAS reaches within one search. The row stays open, and the attempts are recorded in doc/open_rows.rst.

Search energy over the limit
----------------------------

The whole array spends 40.5 fJ per bit per search at tt against 16 fJ. The sense amplifier's comparator tails are switched fully on until the decision and its threshold stack and ML charger run for the whole 1.7 ns decision time. Three attempts with mirrored tails cut the sense amplifier's energy by about 30 % but pushed the charge current over its limit, so none was adopted (doc/open_rows.rst).

Wrong decisions under mismatch
------------------------------

The first 30-sample mismatch runs gave 17 wrong decisions at sf_hot, 6 at ss_cold and 3 at fs_cold. At sf_hot the all-match decision is slow (2.15 ns without mismatch), and mismatch pushes it past the 3.6 ns deadline. At the cold corners a one-bit mismatch sometimes raises no rail, most likely because the offset of the miss comparator or of the threshold stack exceeds the margin of SML over the lower threshold (not measured yet). The row stays open (doc/open_rows.rst).

Divider resistors read as plain resistors
-----------------------------------------

The first threshold divider of the always-on charge_reference was written with an R prefix, and ngspice read each kit resistor as a plain resistor with a model named VSS. The resistors are now X instances of sky130_fd_pr__res_high_po.

Comparators slow out of their off state
---------------------------------------

The first switched comparators, with 1 x 1 um lvt mirror loads at about 1 uA, took more than 1 ns to leave their off state once SEARCH rose, so ML ran past VHIT before MATCHB rose in a one-bit mismatch. Smaller mirror loads and larger tails fixed it.

Keeper fight at the decision
----------------------------

A 0.42/0.5 um keeper on a decision node fought the set device and drew a 90 uA spike at every decision. The keepers are now 4 um long.

Hit comparator starved at ss_cold
---------------------------------

At 1.62 V and -40 C the hit comparator's tail node sat within 0.2 to 0.3 V of VDD, so all-match decisions came after the 3.6 ns deadline. The hit comparator's inputs were widened to 4/0.5 um and its tail to 16 um, which brought the all-match decision at ss_cold to 2.69 ns.

BIAS kicked by the chargers
---------------------------

The sixteen chargers' drains swing rail to rail at SEARCH rise and couple into BIAS through their gate overlap, which kicked BIAS by 36 mV at ff_hot. A larger MOS decoupling capacitor on BIAS brought it to 23 mV, still above the 20 mV budget (doc/open_rows.rst).

Supply current decays slowly after the decision
-----------------------------------------------

The sense amplifier's supply current 1 ns after the decision is 0.3 to 1.65 uA in search_row, above the 0.5 uA target, and up to 2.7 uA in one search_mc sample at ff_hot. The switch nodes behind the charger and the comparator tails recharge to VDD through the BIAS-gated devices after the choke. Moving the switches to the VDD side would stop it, at the cost of a larger BIAS kick. It is not fixed (doc/open_rows.rst).

Pass-gate output latch stuck at mid-rail
----------------------------------------

The first output latch with one clocked pass device and a plain keeper could not overpower its keeper, so its node stuck at 0.42 V and Q never fell. A DC check at fs_cold showed that a keeper long enough to lose would need L = 2 um. The latch now sets directly from its return-to-zero input and clears through one clocked p-channel device in series with a data-gated one, against a keeper whose n-channel side is starved by a long device, and it reaches at least 0.84 VDD at every corner.

Stored words lost with node sets
--------------------------------

Starting search_energy from ``.nodeset`` values on the storage nodes instead of ``.ic`` cut its operating point from about 14 to 7 minutes, but 128 of the 256 cells settled in the wrong state during gmin stepping. The bench keeps ``.ic``.

Whole-core runs killed for memory
---------------------------------

Whole-core runs hold about 3.7 to 4 GB each. Several runs at once, and once a mismatch run that started one ngspice process per core beside them, exhausted the 23 GB and the kernel killed the newest whole-core runs. Runs on this machine keep to five whole-core processes at a time, which ``make test`` already does through its job count.

Output latch stuck high at sf and -40 C
---------------------------------------

The crossing run (``make crossings``) found that at sf, 1.62 V and -40 C the output latch never cleared: its two p-channel devices in series could not overcome the keeper's n-channel side, which the fast n-channel devices of that corner made strong, so an output once high stayed high. The starving device of the keeper was lengthened from 3 to 8 um. The latch then clears 1.13 ns after CLK falls at that crossing and 1.05 ns at ss_cold, and holds at every corner. The case stays as a row of the crossing configuration.

Comparator offset bench tripped at switch-on
--------------------------------------------

The first 300-sample run of block_ml_sense at ff_hot gave a hit-comparator offset of 59 mV one sigma: in about a third of the samples MATCH rose as SEARCH rose, with ML still 115 mV below VHIT. The bench held ML 120 mV below VHIT before SEARCH rose, so the comparator was switched on with its inputs near balance, and at ff_hot its output rose before the mirror load settled. No search does that, because ML is held at ground until SEARCH rises. The bench now starts ML and SML at ground and brings them to 120 mV below their thresholds in the first 1.5 ns, and the hit offset at ff_hot is 10.2 mV one sigma in 16 samples. The runs of the other corners were repeated with the mended bench.

Word row layout: rule slips
---------------------------

The word row (layout/cam_row.py) met these rule failures while it was drawn, each found by the kit's KLayout deck or Magic's full rules through ``signoff run signoff/cam_row.toml``:

- The q and qb local-interconnect trunks of the cell step sideways at the other node's gate contact. Where two offset bars overlapped by only 0.045 um, the li was 0.11 um wide at the corner (li.1). The steps are now bars 0.17 um high spanning both trunk positions, which also closed a 0.015 um notch (li.3).
- The storage diffusion is 0.6 um wide at the access devices and 0.64 um at the pull-downs. The width step sat 0.14 um from the pull-down gate, where poly.7 wants 0.25 um and poly.4 0.075 um to the access gate's end cap. The q and qb regions are 0.325 um long instead of 0.28, which costs 0.09 um of cell width.
- With rows stacked mirrored, rail contacts 0.085 um from the cell edge came 0.17 um from their mirror images (ct.2, mcon.2). They sit 0.095 um from the edge.
- In the sense amplifier, poly pads with 0.08 um vertical enclosure came within 0.195 um of the load gate bar (poly.2). Gate pads are 0.27 by 0.33 um, with the 0.08 um enclosure sideways (licon.8a).
- Separate nitride poly cuts around contacts at different heights merged with narrow necks (npc.1, npc.2). One npc band covers every gate contact of the sense amplifier, so every n-channel diffusion there ends below it and its 0.84 um devices are two fingers.
- Via2 pads of 0.33 um on 0.30 um met3 tracks left 0.285 um to the next track and notches between pads of one net (met3.2). Tracks are drawn at pad height.
- A poly extension stopped 0.015 um short of its gate line, which showed as poly.2 and as a floating gate in LVS. A via stack drawn without its mcon left three gate contacts on li, which LVS showed as floating gates on xm, xb and miss.

Match lines coupled in the drawn row
------------------------------------

The first drawn row ran ML and SML side by side on met3, 0.6 um apart, over all sixteen cells. Extracted, the two lines coupled by 5.6 fF against about 9 fF from each to ground. In an all-match search SML floats while ML rises to VHIT, and search_row at tt on the extracted row showed SML rising 0.30 V with ML, above VMISS (0.135 V), so the all-match margin was negative. A schematic run of search_row with the same coupling added to the estimated wire loads gave one wrong decision at tt. ML and SML now lie 1.37 um apart with a VSS met3 shield between them, tied to VSS in the well gap. The coupling is 1.3 fF in the whole row, and each line has 11 to 12 fF to VSS.

Sense amplifier slow with its wiring
------------------------------------

The first drawn sense amplifier was 50.6 um long, with the decision logic at one end, the BIAS strip in the middle and the hit comparator at the other end. Extracted, its fast nodes carried 5 to 10 fF of wire each (enb 10.4, hit 7.8, xb 7.0, xm 6.8, cs 5.1, miss 5.0 fF), which the schematic, sized without wire loads, could not drive. The enable node took 0.4 ns to fall at tt, the comparator outputs took up to 2 ns to cross at ss_cold, and the charge current 1 ns after the decision was 1.9 to 2.4 uA at tt and 6.5 to 13.2 uA at ss_cold against the 2 uA limit (search_row on the extracted row at each corner). With the sense amplifier's wire capacitance taken out of the extracted netlist, the same block run at tt gave 0.26 to 0.62 uA. The enable gate is now three times wider, each comparator's set stack sits beside its output, and the blocks are reordered from the array side (reset pull-downs and charge switch, BIAS strip, miss comparator, decision logic, hit comparator), so that the decision nodes stay between the two set stacks. Extracted, hit and miss then carry 2.2 and 2.1 fF, xb and xm 5.7 and 6.2 fF, f 3.7 fF, cs 3.4 fF and enb 13.8 fF, and the charge current 1 ns after the decision is 0.54 to 1.84 uA except in the all-match search at ss_cold (3.55 uA) and sf_hot (2.37 uA), which stays open (doc/open_rows.rst).

Planted charger fault no longer reached the simulated row
---------------------------------------------------------

The planted fault that held the ML charger on patched spice/ml_sense.spice. Once the word row was drawn, every search bench simulates the row extracted from its layout, so a patch to the schematic alone changes nothing that search_row simulates and only breaks the row's LVS. It was replaced by a slip in a block that stays schematic: tests/faults/thresholds_swapped.patch swaps VHIT and VMISS in the port order of charge_reference, and search_row at tt on a patched copy made 3 wrong decisions of 4. charge_current itself is open on the drawn row, so no fault can point at it until it is met.

CI over its time with sixteen extracted rows
--------------------------------------------

With the drawn row extracted in all sixteen rows of macro_test, a clean-clone ``make test`` took 138 minutes on eight cores, and CI stopped it at its 120 minutes. Each macro_test run took 2,859 to 4,216 s, and the seven runs needed two waves of five, the number of 4.5 GB slots the Makefile allowed. Three causes were measured on the first 24 cycles at tt (ngspice's ``rusage all``, three runs at once, signoff's start-up file): the extracted row's 1,567 capacitors and split fingers cost 336 CPU-s of transient against 198 with sixteen schematic rows, mostly in device loads and the matrix factor; 512 ``.ic`` nodes cost about 500 CPU-s in the operating point, because ngspice clears the matrix row of each such node by walking its node list in every iteration; and five slots left the 200 and 250 MHz runs for a second wave. macro_test now has the drawn row as row 0 and schematic rows 1 to 15, as the search benches have one drawn row among schematic loads (222 CPU-s for the same 24 cycles); only q is set by ``.ic`` (the operating point about 105 CPU-s); and the Makefile sizes a slot at 3.9 GB, from the largest resident sizes measured (3.69 GB for macro_test, 4.03 GB for the core with sixteen drawn rows), which gives six slots on a 24 GB machine. search_energy keeps all sixteen rows drawn, because its figure is the whole array's energy.

Trigger comparators too slow on a flat bias
-------------------------------------------

In the second revision's schematic prototype, comparators of ML against VT and SML against VS on tails of about 3 uA took 0.4 to 0.85 ns from the crossing until their outputs reached 0.5 V, and the armed stage another 0.4 ns, so a search at tt took 2.5 ns. The tails now mirror a 12 times larger device, the charger's supply-side switch is 2.5 um instead of 1.26 um (it had limited the charge current), and the armed stage's inverter and hold devices are wider. The search at tt then took 1.5 to 1.7 ns.

A tail switch on the supply side kicked the flat bias
-----------------------------------------------------

With the trigger comparators' switches moved to the supply side of their tail devices, the tail sources swung by about 1 V at every SEARCH rise and kicked the shared flat bias through their gate-source capacitance, so the comparators barely conducted at any corner. The switches went back to the drain side.

Long tail devices kept drawing current after the decision
--------------------------------------------------------

With 12 x 1 um tail devices behind drain-side switches, the sense amplifier still drew 2.4 to 2.9 uA 1 ns after the decision at tt. The tails' drains recharge slowly through their own triode channels, which hold about 50 fF of gate. Tails of 5 x 0.15 um, mirrored from a 0.42 x 0.15 um diode, brought it to 1.1 to 1.9 uA over the corners.

Latch inputs in the charging path never steered
-----------------------------------------------

A latch fired from its foot, with its p-channel inputs fed through the cross-coupled p-channel devices, decided an all-match search as a miss. Both outputs start at VDD, so the cross-coupled devices are off and the inputs carry no current until the outputs have fallen, by which time the n-channel pair had already decided on the unequal loads of the outputs. The prototype uses a latch clocked at its p-channel source instead, with the row's copy of VMISS to balance the kick on SML.

Short lvt devices have a high threshold
---------------------------------------

A trigger of n-channel lvt devices of 0.15 um length at the gate of ML drew 26 nA at 0.45 V and 0.69 uA at 0.6 V at tt, because the kit's lvt devices lose their low threshold at the shortest length. A current comparator of such devices against a load set at VT was far too slow, so the prototype compared through p-channel pairs and then through the charge timer.

Minimum latch devices read all-match rows as misses
---------------------------------------------------

With the latch's cross-coupled pairs, its clocked source and the armed stage's hold devices at minimum width, the timer prototype of the second revision took the same time at ss_cold and 15 fJ less a search at tt, but search_mc on the schematic at ss_cold read the all-match row as a miss in 4 of 30 samples. The offset of the minimum pairs outweighs the 0.11 V between the VMISS copy and SML there. The pairs went back to twice the minimum, which made no wrong rail in 30 samples.

Timer slowed by its node's wiring
---------------------------------

The first drawn row with the charge timer decided at 3.1 ns at tt and not at all at ss_cold, against 1.2 and 2.7 ns on the schematic. The timer integrates a mirror of the charge current on its node, which held about 2 fF of devices, and the drawn node added 4.8 fF of wire, so the timer fired after more than three times the charge, with ML near 1.6 V. The node now carries a capacitor of its own (a 0.5 x 1 um p-channel device, about 4 fF), the timer finger is four times wider to keep the charge it fires at, and the trip, reset and capacitor devices are drawn beside the timer finger, which brought the node's wire to 1.3 fF.

All-match rows read as misses on the drawn row
----------------------------------------------

With the timer fixed, the drawn second-revision row still read every all-match search as a miss. The latch's outputs carry 5 to 6 fF of wire and resolve in about 0.8 ns, while the charger keeps raising ML and SML creeps up through 2.1 fF of coupling to ML, so the 0.1 V between SML and the VMISS copy at the firing has closed to 13 mV by the time the latch decides. The fix, not yet made, is to stop the charger when the latch fires and to shorten the latch's outputs (doc/open_rows.rst, Second revision of the sense amplifier).

CI over its time with three runs at once
----------------------------------------

The CI run of commit a74fd6f, with three signoff runs at once, did not end within its 120 minutes, and a clean-clone run of the same commit still had the 250 MHz macro_test run and search_energy running 110 minutes in. With three slots the eight long runs (macro_test at five corners at 125 MHz, at 200 and at 250 MHz, and search_energy), which start after the 155 short search runs, need three waves of 17 to 27 minutes each. Four macro_test runs at once took no more CPU each than three (doc/simulation.rst, Parallel runs), so the Makefile now runs four at once and the long runs take two waves.

Second-revision drawing: rule and LVS slips
-------------------------------------------

The second drawing of the second-revision sense amplifier (layout/cam_row.py at commit 71a1563, kept in the history beside the first revision, doc/open_rows.rst) met these failures through ``signoff run signoff/cam_row.toml`` before it was DRC and LVS clean:

- Dummies beside the latch's input pair with source and drain on the pair's drains were counted by LVS as extra lvt devices. The dummies are islands with source, drain and gate all on VDD.
- Magic extracts a res_high_po only where psdm and npc both cover its body, so the VMISS copy's resistor was first missing from the netlist. One npc box covers the whole resistor.
- A resistor bent in four legs extracted at 12.79 um against 14, because Magic reads each turn about 0.42 um short, and LVS refuses a bent resistor shorter than the schematic. Five legs, with the turn height computed from the length, extract at 14.12 um.
- LVS reported 28 poly contacts open for want of npc although both DRC decks passed. Every gate pad now has npc, with one band over the pad row, cut back over the foot's taller diffusion.
- The copy capacitor's via stack came within 1.2 um of the MIM plate (capm.2b). A narrow met3 pad on one side clears it and still meets via3.5 and the minimum area.
- An uncontacted node between a standard and an lvt device needs 0.415 um to the lvtn edge (lvtn.3b); the gap is 0.6 um.
- LVS found the MIM capacitor's VSS ties on the VMISS strap once the resistor gained a leg, a met1 run shorting the enable to the trigger, and the second stage's pull-downs drawn as standard devices where the schematic has lvt.
- An enable bus on met3 beside ML coupled 1.5 fF into ML. It runs on met4.

Second-revision latch decided by its wiring at ff_hot
-----------------------------------------------------

With the second-revision sense amplifier drawn, block_cam_row read both one-bit mismatches as matches at ff_hot while its two first-stage nodes (da and db) were balanced but db's extra wire coupled into missb. With the MATCHB inverter mirrored across the second stage, da crossing it on one track and db kept clear, the row decided right at tt, ss_cold and ff_hot, but da is 0.3 fF heavier than db and the ff_hot decision flips on about 0.5 fF between them. The cause is in the circuit. On the drawn row, with ML and SML at 26 and 22 fF, the timer fires at ff_hot with SML only 0.21 V above the VMISS copy (0.70 V on the schematic without wiring), and the second stage's foot turns on while da and db are still within about 0.3 V of each other. It is not fixed: the foot should engage only after da and db have separated, and the timer's trip should be set with the drawn line loads (doc/open_rows.rst).

Test pattern errors at ff_hot with the wire loads
-------------------------------------------------

With row_wire on rows 1 to 15 of macro_test and the match and read latches clocked only in their own operations, a clean-clone ``make test`` run gave 0 errors at 125 MHz at tt, ss_cold and fs_cold (capture margins 2.30, 0.55 and 1.25 ns) and 3 errors in 180 operations at ff_hot (capture margin 2.86 ns). The run was stopped before sf_hot and the 200 and 250 MHz runs ended. The failing operations were not read out and the cause is not known. The change was taken out of the tree again; its CPU figures are in doc/simulation.rst.
