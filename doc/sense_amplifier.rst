Sense amplifier and output latch
================================

Each column of Korvel has one sense amplifier (``sense_amp``) and one output latch (``output_latch``). The sense amplifier is a source-coupled NMOS pair with its gates on ``bl`` and ``blb``, a long NMOS tail switched by ``sae`` and a cross-coupled PMOS load. While ``sae`` is low two PMOS devices hold both outputs at vdd. When ``sae`` rises the tail draws I_SS, the pair steers it towards the side with the higher bitline and the load regenerates the difference. The low output of a small-split read stops near the pair's common source, so the output latch restores it to full swing before the set-reset latch and the ``dout`` buffer. Once the latch holds the decision it pulls ``tail_en`` low, which opens a switch in series with the tail, so every column stops drawing I_SS at its own decision instead of when the last of the 16 latches has reported and ``sae`` falls.

Sense amplifier
---------------

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - function
   * - bl, blb
     - input
     - bitlines, at vdd when ``sae`` rises
   * - sae
     - input
     - sense enable, high to sense, low to reset both outputs to vdd
   * - tail_en
     - input
     - from the column's own output latch, high until it holds the decision; the tail conducts only while both ``sae`` and ``tail_en`` are high
   * - sa_q, sa_qb
     - output
     - ``sa_qb`` (drain of the ``bl`` device) falls when bl > blb, ``sa_q`` falls when blb > bl
   * - vdd, vss
     - supply
     -

.. list-table:: Devices
   :header-rows: 1

   * - device
     - W / L (um)
     - role
   * - XM1, XM2
     - 4.6 / 0.13, four fingers
     - input pair, gate area 0.6 um2
   * - XM5
     - 0.15 / 1.0
     - tail, sets I_SS
   * - XM8
     - 0.15 / 0.13
     - tail switch on ``tail_en``
   * - XM3, XM4
     - 6 / 0.15, two fingers
     - cross-coupled load
   * - XM6, XM7
     - 0.3 / 0.13
     - reset to vdd while ``sae`` is low

The pair length is the minimum on purpose. The kit's NMOS shows a strong reverse short-channel effect, so VTH,N at L = 0.15 um is about 100 mV higher than at 0.3 um, and at 0.13 um another 20 mV higher at fs, which buys headroom at the top of the input range. The pair is split into four fingers of 1.15 um. The kit's NMOS also shows a narrow-width effect: a diode-connected 4.6/0.13 um device at 5 uA needs 394, 405 and 414 mV of VGS at fs and 0 C with one, two and four fingers (operating points of that device alone). The 20 mV gained raises the pair's drain above its common source at balance, which the narrower load below spends. The shared diffusion also takes about 0.7 fF of junction off each output.

The amplifier's read energy is the tail's charge, I_SS times the time until the tail stops. The load is therefore only as wide as the headroom and loop gain at fs and 0 C allow (6/0.15 um): its gate, overlap and drain are most of the capacitance on ``sa_q`` and ``sa_qb``, and that capacitance over I_SS sets how long the falling output takes to trip the restoring stage. At 0.13 um the PMOS threshold rises (reverse short-channel effect) and the headroom is lost. It is drawn in two fingers to halve the drain area. The tail sets I_SS near 16.5 uA at tt with a small gate area (0.15 um2), the switch in series taking about a tenth. Less current would cost steering, which falls towards the weak-inversion limit of 98.6% as the pair's inversion level falls and needs about 10 uA at sf and 70 C; more current costs headroom at fs (failure notes "Sense amplifier speed against headroom" and "Smaller tail and load at the same current density"). The switch is the kit's minimum, so that ``tail_en`` carries the least gate, and sits under the tail device, where its gate has the full supply.

``tail_en`` comes from the output latch's ready gate (below) and falls once the latch holds the decision. From then on the falling output stays where it is, the high output is held at vdd by its load, and the pair's common source floats, so the amplifier keeps its state until ``sae`` falls and the resets restore both outputs. ``tail_en`` rises again when ``sae`` falls and the latch's ``set`` and ``clear`` are reset, before the next ``sae``. The tail device itself stays switched by ``sae``, so the amplifier is off whenever ``sae`` is low, in reset too. In the ``sa`` testbench at tt the tail stops 1.16 ns after ``sae`` rises, with the falling output 0.71 V below vdd, and the amplifier's share of one read is 20.1 fJ against 37.4 fJ for the first build's sizes without the switch in the same testbench.

Layout
~~~~~~

The amplifier is drawn below the write driver in each column (``layout/column.tcl``). The input pair runs down the column's axis on one diffusion of ten fingers, each 1.15 um wide: dummy, A A, B B, B B, A A, dummy, where A is XM1 (gate ``bl``, drain ``sa_qb``) and B is XM2 (gate ``blb``, drain ``sa_q``). Each pair of fingers shares its drain row, so both outputs drain two rows of the same size, each between two gates of its own device, and every other row is the common source. A and B have one centroid and neither sits at a diffusion edge. Each dummy's gate is strapped to the outer common row beside it, so gate, source and drain are one net, the dummy is held off at zero VGS and LVS drops it. A dummy to vss was not used, since it would leak in parallel with the tail in standby.

The A gates are contacted on the ``bl`` side and the B gates on the ``blb`` side, one contact for each pair of fingers, so both bitlines reach the pair through two contacts. The common rows are contacted only in their middle and the drain rows only at their outer ends, under the output lines, which cuts the coupling between each output and the common rows beside it. The tail stands beside the lower fingers with its drain on a common row, and the tail switch follows it on the same diffusion with its source on the vss line. ``sae`` crosses the pair over the lowest common row. ``tail_en`` is taken up to Metal5 beside the switch, crosses both output lines on a bar that reaches as far past ``sa_qb`` as past ``sa_q``, and runs down the axis over the load's Metal4 supply. It ends, labelled, at the level where ``sa_q`` and ``sa_qb`` end, so the output latch below the column reaches all three lines alike. The reset and the load are centred on the axis below. ``sa_q`` and ``sa_qb`` run in Metal2 at equal offsets from the axis and over the same length, from the upper ``sa_qb`` row to the load's lower gate contact, because the load's gates on ``sa_q`` are contacted above the load and those on ``sa_qb`` below it.

.. list-table:: Extracted capacitance of the outputs in fF (``output_caps`` bench)
   :header-rows: 1

   * - layout
     - sa_q wire
     - sa_q junction
     - sa_qb wire
     - sa_qb junction
     - difference
   * - first drawn pair (commit 1c3617a)
     - 3.07
     - 3.10
     - 4.27
     - 3.91
     - 28.0%
   * - redrawn pair (commit d118e4a)
     - 4.10
     - 3.12
     - 4.15
     - 3.12
     - 0.75%
   * - tail switch, 6 um load (commit 66e38d6)
     - 3.42
     - 2.34
     - 3.46
     - 2.34
     - 0.66%

The ``output_caps`` bench reads the column's extracted netlist and sums, for each output, every extracted capacitor on it and the zero-bias junction of every drain and source on it, from AD and PD and the kit's cjorbot and cjorsti (``sg13g2_moslv_parm.lib``). Gate capacitance is not counted. Row ``sa_cap_mismatch`` holds the difference within 2% of the mean. The first drawn pair, qb0, A, cm, B, q, B, cm, A, qb1 with its dummies on separate diffusion, gave ``sa_qb`` both of A's outer drain ends against one shared drain of B.

The narrower load takes 0.78 fF of junction and about 0.7 fF of wire off each output. The coupling of the two control lines into the outputs is given below (``signoff extract signoff/column.toml column``, commit 66e38d6). The ``tail_en`` via island stands nearer ``sa_q`` than ``sa_qb``, and its pads run across the column towards the vss line to keep that difference small (failure note "tail_en via island beside sa_q"). ``tail_en`` falls only after the column's latch has decided, when the outputs are already apart.

.. list-table:: Extracted coupling of the control lines into the outputs in fF
   :header-rows: 1

   * - line
     - to sa_q
     - to sa_qb
   * - sae
     - 0.186
     - 0.152
   * - tail_en
     - 0.049
     - 0.026

The common source carries 2.87 fF of wire and 5.15 fF of junction in the extracted netlist, against 1.48 fF and 2.11 fF with the first pair. The pair has seven common rows instead of two, and Magic gives the second terminal of the first shorted dummy the whole node's diffusion area and perimeter (1.80 um2 and 21.3 um) in place of its own outer row (0.39 um2 and 2.98 um), so about 1.8 fF of that junction is not in the layout. In the one-column read (``column_read`` bench, extracted column, ``--samples 0``, commit d118e4a) stage 3, from ``sae`` to the restoring stage, is 1.155 ns at tt and 1.977 ns at slow and 0 C, against 1.058 ns and 1.805 ns with the first pair. With that terminal set to its own row by hand in the same deck, stage 3 is 1.108 ns and 1.896 ns.

Input common-mode headroom
~~~~~~~~~~~~~~~~~~~~~~~~~~

At balance each pair device carries I_SS/2 and its drain sits at VDD - \|VGS,P\|. The device stays saturated while its drain is no lower than its gate minus VTH,N, which gives the upper limit of the input common mode (Lect. 28: MOS Differential Amplifiers, Common-Mode)::

    Vin,CM <= VDD - |VGS,P| + VTH,N

The bitlines are at vdd when ``sae`` rises, so for a small split Vin,CM equals VDD and the condition becomes \|VGS,P\| <= VTH,N. The ``sa`` testbench evaluates it exactly there, with ``sae`` high and both inputs at VDD, taking VTH,N (with body effect) and \|VGS,P\| from the simulated operating point. The margin must hold at every corner. It is smallest at fs, where VTH,N falls while \|VTP\| rises.

The headroom also sets whether the amplifier regenerates. With the pair in triode its output conductance exceeds the load's transconductance and the amplifier settles at a finite output instead of latching. The testbench therefore prints the loop gain at balance, gm,P / (gds,P + gds,N), which must exceed 1 for regeneration; the project holds it at 1.5 or more (row sa_loop_gain).

A hand estimate at tt takes VTH,N = 0.45 V (L = 0.15 um, source near 0.7 V) and \|VTP\| = 0.38 V with about 20 mV of overdrive for the load, for a margin near 50 mV. The simulation gives VTH,N = 521 mV and \|VGS,P\| = 443 mV, a margin of 78 mV. The other corners are in the results table below.

The headroom figure takes VTH,N from the operating point, so it does not see the pair's own drain-to-source voltage at balance, VGS,N - \|VGS,P\|. That voltage falls by about n Ut ln 2 when I_SS halves at a fixed pair, even with the load scaled to the same current density, and the loop gain falls with it. The loop gain is the tighter of the two rows at fs and 0 C.

Full steering
~~~~~~~~~~~~~

With the square law, the current difference of the pair is (CMOS Differential Amplifiers, Current Difference Properties)::

    I_D1 - I_D2 = 1/2 k'W/L dVin sqrt(4 I_SS / (k'W/L) - dVin^2)

and the whole of I_SS flows in one device once the split reaches::

    dVin,full = sqrt(2 I_SS / (k'W/L)) = sqrt(2) Vov

For I_SS = 16 uA and Vov = 0.1 V this is 141 mV. The pair runs in moderate inversion, where the threshold-based overdrive (VGS - VTH) at tt is only 32 mV. The testbench therefore takes k'W/L = gm^2 / (2 I_D) from the simulated gm and I_D of a pair device at balance, which is the square law's own relation between the two, and prints the matching overdrive 2 I_D / gm as ``vov_pair_mv``. It computes dVin,full from its own I_SS and k'W/L, applies 1.5 times it with the higher input at VDD, and prints the share of the tail current in the higher-input device at the moment the falling output crosses 90% of VDD. The share must be at least 99% at every corner, with the correct decision.

Offset budget
~~~~~~~~~~~~~

The kit gives a threshold sigma of 3.9 mV um (NMOS) and 2.2 mV um (PMOS), a current-factor sigma of 0.5% um and 0.33% um, each over the square root of the gate area, and a W and L sigma of 4 nm and 2 nm per device. A pair difference is sqrt(2) times one device's. The load's threshold mismatch is referred to the input by gm,P/gm,N (0.93 at tt), and current-factor, W and L mismatch by Vov/2 (50 mV).

.. list-table:: Offset budget at tt, 1 sigma
   :header-rows: 1

   * - contribution
     - hand (mV)
   * - pair threshold, 0.6 um2
     - 7.1
   * - load threshold, 0.9 um2, times 0.93
     - 3.1
   * - pair and load current factor
     - 0.5
   * - pair L (1.9% in k'W/L)
     - 1.0
   * - load L (1.9% in k'W/L)
     - 0.9
   * - pair L through the threshold (1.06 mV/nm)
     - 3.0
   * - root sum of squares
     - 8.4
   * - simulated at tt, 50 samples, sigma
     - 8.15
   * - simulated at fs, 50 samples, sigma, 0 and 70 C
     - 8.14 and 8.09

The last hand term comes from the reverse short-channel effect, which makes VTH,N fall by 1.06 mV for each nm of L near 0.15 um (simulated slope at tt). The slope at the present 0.13 um was not simulated, and the hand figures keep the 0.15 um value. With the kit's L sigma of 2 nm it is the second largest contribution, and it is the price of the short pair.

Common-mode rejection
~~~~~~~~~~~~~~~~~~~~~

Both bitlines droop together during a read by leakage, coupling and half the split. A gm mismatch in the pair turns the droop into a differential output (CMOS Differential Amplifiers, the gm-mismatch slides under Common-Mode Response with asymmetric R_D)::

    A_CM-DM = (gm1 - gm2) R / ((gm1 + gm2) R_SS + 1)

With A_DM = gm R the load R drops out of the ratio (CMOS Differential Amplifiers, Common-Mode Rejection Ratio (CMRR) Definitions)::

    CMRR = |A_DM / A_CM-DM| = ((gm1 + gm2) R_SS + 1) / ((gm1 - gm2) / gm)

The ``sa`` testbench prints the rejection three ways, and all three use one gm mismatch, ``gm_mismatch`` = 7.1%. It is one sigma of the pair's threshold difference (sqrt(2) x 3.9 mV um / sqrt(0.6 um2) = 7.1 mV) divided by 2 I_D/gm at tt (101 mV), combined in quadrature with the current-factor difference of 0.9%. The W and L terms of the offset budget are left out. In the small-signal and transient runs the mismatch is set with ``alter`` on the kit's current factor (``factuo``) of XM1 and XM2 inside unchanged ``sense_amp`` instances. The factor is split evenly between the two devices and scaled once, so that their simulated gm at the mismatched balance point differ by exactly 7.1% of the mean. XM1, on ``bl``, is the weaker device, so the mismatch works against the testbench's 12 mV read.

.. list-table:: Common-mode rejection in dB, schematic
   :header-rows: 1

   * - corner
     - cmrr_hand_db
     - cmrr_ss_db
     - cmrr_db
   * - tt, 1.2 V, 27 C
     - 55.9
     - 44.3
     - 37.9
   * - tt, 0 C
     - 56.3
     - 44.2
     - 38.1
   * - tt, 70 C
     - 55.5
     - 44.7
     - 37.8
   * - slow, 1.08 V, 0 C
     - 55.8
     - 44.0
     - 34.6
   * - slow, 70 C
     - 54.9
     - 44.6
     - 34.4
   * - fast, 1.32 V, 70 C
     - 55.8
     - 44.9
     - 41.6
   * - fast, 0 C
     - 56.5
     - 43.9
     - 41.4
   * - sf, 1.08 V, 0 C
     - 55.5
     - 58.0
     - 35.4
   * - sf, 70 C
     - 54.8
     - 84.0
     - 34.8
   * - fs, 1.08 V, 70 C
     - 52.1
     - 52.0
     - 35.5
   * - fs, 0 C
     - 52.0
     - not at balance
     - 35.2

The figures were made on the schematic of commit 61e6c37 by ``signoff sim signoff/korvel.toml sa --corner tt,slow,fast,sf,fs -j 1``, which also runs each corner at 0 and 70 C. At fs and 0 C the operating point of the mismatched amplifier settles latched (0.54 and 0.85 V on its outputs) instead of at balance, so the ``.ac`` there measures a latched amplifier and prints -6.0 dB, which is not a rejection figure. With the first build's wider load the same point settled at balance.

``cmrr_hand_db`` is the formula with gm of a pair device and R_SS = 1/gds of the tail (134 kohm at tt), both from the operating point with ``sae`` high and both inputs at VDD.

``cmrr_ss_db`` comes from an ``.ac`` at 1 kHz at the balance point of the mismatched amplifier, with both bitline sources driven in phase for A_CM-DM and in antiphase for A_DM. The balance point is unstable, since the loop gain there is 4.4 at tt, and A_DM comes out as -1.39, which is gm / (gds,N + gds,P - gm,P) from the operating point. The balance point moves against the input instead of the output growing with it, so neither gain alone describes a decision. Both differential currents reach the outputs through the same negative load, however, so their ratio depends on the pair and the tail alone and the ``.ac`` gives it directly. A linear nodal calculation from the gm, gmb and gds of all four devices and the tail at that operating point reproduces it to 0.01 dB.

The rest of this section was worked out on the sizes of commit 2e525de (pair in one finger, load 10/0.15 um); the mechanism is the same now. The formula's small-signal model has neither body effect nor output conductance in the pair, so the common source follows the inputs to within 1/(2 gm R_SS + 1), or 1.7%. In the ``.ac`` it follows by only 0.78. At balance the drain of each pair device sits 106 mV above its source, the pair's gds is 32 uS against a gm of 184 uS, and gds and the body effect (gmb of 17 uS) carry the common-mode current in place of R_SS. The gate-source voltage of each device therefore moves by 22% of the common-mode step, and its gmb and gds terms nearly cancel the gm term. The mismatch also moves the balance point, by 3.7 mV between the two drains, and this close to the edge of saturation gds depends strongly on the drain voltage. The gds of the two devices then differ by only 3.4% while their gm differ by 7.1%, and the differential current left over sets ``cmrr_ss_db``. With gds mismatched by the same 7.1% as gm, the same linear calculation gives 70.7 dB. At fs and 0 C the drain sits only 50 mV above the source (4.5 mV of headroom), gds is about 0.57 gm, its mismatch has the opposite sign to that of gm, and the figure falls to 28.8 dB.

``cmrr_db`` reads the same 12 mV imbalance at two common-mode levels, VDD and 50 mV lower, each as the first read after the testbench's reset, and compares the output difference at the same delay after ``sae`` (the delay at which a fully steered output falls by 10%, 0.34 ns at tt). A_DM is that difference over 12 mV and A_CM-DM its change over 50 mV. On the sizes of commit 2e525de at tt the lower inputs reduced the difference at that moment by 4.0%, from 6.87 mV to 6.59 mV. The figure therefore measures how the gain of the regenerating amplifier at a fixed decision time depends on the common mode, and hardly depends on gm mismatch. In copies of the testbench run at tt it was 39.4 dB without the mismatch and 38.9 dB with the mismatch reversed, while a 6 mV and a 24 mV imbalance gave 48.6 dB and 33.4 dB. During that window the outputs are still near 1.13 V and each pair device has about 0.45 V from drain to source, four times as much as at the balance point, far from the edge of saturation where the small-signal figure loses its rejection. Referred to the input, a 50 mV droop during a 12 mV read acts as about 0.5 mV of differential input at tt.

The first build's 17 dB came from an earlier form of this transient, which compared the first read with a second read 7.5 ns later at the lower level (16.4 dB with the sizes of commit 2e525de at tt). That figure measured the history of the common source rather than the common mode. With ``sae`` low for only 2.4 ns between the reads, the common source started the second read at 0.89 V instead of 1.11 V and the pair conducted sooner. Repeated without any common-mode step and without mismatch, the same 12 mV read gave 8.94 mV at the sense time the first time and 14.77 mV the second.

Output latch
------------

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - function
   * - sa_q, sa_qb
     - input
     - sense amplifier outputs
   * - sae
     - input
     - low resets the restoring stage and ``ready``
   * - rst
     - input
     - high forces ``dout`` to 0
   * - dout
     - output
     - 1 once the amplifier decides bl > blb, 0 once it decides blb > bl, held otherwise
   * - ready
     - output
     - high once the latch holds the amplifier's decision, low while ``sae`` is low
   * - tail_en
     - output
     - complement of ``ready``, to the column's tail switch
   * - vdd, vss
     - supply
     -

The first stage restores the amplifier's outputs to full swing. Its inputs are 0.75 um PMOS devices on ``sa_qb`` and ``sa_q`` (driving ``set`` and ``clear``); 1 um inputs stopped the tail 0.03 ns earlier at tt in the ``sa`` testbench, and the first build's 1.5 um and 3 um inputs differed by less than 0.03 ns. Their common source is switched by a PMOS on ``sae_n``, which is off while ``sae`` is low, so that in standby the inputs leak through a stack of two off devices. The stage is loaded by a cross-coupled NMOS pair and pulled to vss by two NMOS reset devices while ``sae`` is low. An inverter with an NMOS threshold would not work here, because the low amplifier output stops near the common source (measured at 0.51 V at tt and 0.66 V at the fast corner with the first build's sizes). The cross-coupled NMOS pair holds both ``set`` and ``clear`` low while both amplifier outputs dip together before the load conducts, so the latch does not switch on that dip. A NOR2 and a NOR3 form the set-reset latch, with ``rst`` on the NOR3 side so that it forces ``dout`` low. One inverter on ``state_n`` (0.3/0.6 um) drives ``dout`` into a flip-flop's D input and 10 fF of wire; at twice that size its gate slowed ``state_n`` as much as its width sped ``dout``. Each latch has its own ``sae`` inverter at the kit's minimum. One ``sae_n`` from the timing control would be a line of about 55 fF across the 16 latches, more than the 16 small inverters and their short ``sae_n`` nodes switch.

The restoring stage (header 0.6 um, cross-coupled and reset NMOS 0.15 um) and every gate on ``set`` and ``clear`` are half the first build's, and the ready inverter, which drives one NAND4 input of the completion, is 0.2/0.4 um. With the smaller ``dout`` inverter they take about 0.25 pJ from the latches' share of a read, since ``sae_n``, ``set`` or ``clear``, ``tail_en`` and ``ready`` switch in every read.

``ready`` is an AOI22 of (``set``, ``state``) and (``clear``, ``state_n``), with series PMOS twice the NMOS, followed by an inverter, where ``state`` drives the ``dout`` buffer and ``state_n`` is its complement in the latch. ``state`` is the output of the NOR3, the last gate to switch when ``set`` rises, and ``state_n`` the last when ``clear`` rises, so ``ready`` rises only once both latch nodes hold the new value and the latch keeps it after ``sae`` falls. ``ready`` does not wait for the ``dout`` buffer, so it can lead ``dout`` by up to two inverter delays. It falls as soon as ``sae`` resets ``set`` and ``clear``. When a read returns the value already held, ``ready`` rises as soon as ``set`` or ``clear`` does. The AOI22's output is ``tail_en`` and carries, besides the ready inverter, the column's tail switch and about 5 um of wire (1 fF, ``CTE``). Cutting the tail one gate after the restoring stage instead, with a NOR of ``set`` and ``clear``, stopped it 0.15 ns sooner and took 3 fJ a read from the amplifier, but the NOR added 2 fJ to the latch and would end the tail before the latch holds the decision, so it was not kept.

Testbenches
-----------

Both testbenches drive the bitlines through 10 kohm kit resistors (``rhigh``) into 20 fF, drive ``sae`` and ``rst`` through ``sg13g2_buf_2`` from sources with 100 ps edges, and load ``dout`` with an ``sg13g2_dfrbp_1`` D input and 10 fF.

``benches/sa.sp`` finds the balance point with ``sae`` high and both inputs at VDD, computes the full-steering split, and then runs two reads in one transient (bl high, then blb high) at 1.5 times that split. The balance point and the ``.ac`` are taken on a second copy of the amplifier with ``sae`` and ``tail_en`` at vdd and its gates on the bitline sources, because at balance both restoring inputs conduct, the output latch settles half way and ``tail_en`` is undefined (failure note "Balance point with the tail under the latch's control"). Every transient runs the amplifier under test with its own latch. Each decision is checked on ``dout`` after ``sae`` has fallen, so the latch must hold it, and ``ready_margin_ps`` is the time from the latch node switching (``state`` or ``state_n``) to ``ready`` rising, worst of both reads. The same transient gives ``sae_to_cut_ns`` and ``fall_at_cut_mv``, the time from ``sae`` to ``tail_en`` falling through half the supply and the fall of the falling output at that moment, worst of both reads. Before the transients, ``cmrr_hand_db`` is taken from the balance point and an ``.ac`` of the mismatched amplifier gives ``cmrr_ss_db``. A third transient, with the pair mismatched, reads a 12 mV imbalance at VDD and then 50 mV lower and checks that ``dout`` is correct for that small input, and a short fourth one repeats the first read at the lower level for ``cmrr_db``. The next reads a full-swing input as in the macro (bl at VDD and blb settling to 0.1 V, then the reverse) with ``sae`` high for 3 ns, and prints the worse of the two directions as ``sae_to_ready_ns`` and ``sae_to_dout_ns``. The last run repeats it with ``sae`` held 0.5 ns past that ``ready``, as the timing control would hold it. It prints ``decision_fj``, the energy drawn by the amplifier and latch (the ``dout`` load included) over the second read, less the standby current, split into ``sa_fj`` and ``latch_fj`` by their own supplies. From the same reads it prints ``fall_at_cut_full_mv`` and the kickback, the droop of the bitline that should stay high from its level at the rising ``sae``: ``kickback_bl_decision_mv`` and ``kickback_bl_end_mv`` in the first read (bl high) at the tail cut and at the falling ``sae``, and the ``blb`` pair in the second. The bitlines of this testbench are driven through 10 kohm, so the droop recovers with a 0.2 ns time constant, and the floating bitline of the macro droops further than these figures. ``benches/offset.sp`` bisects bl - blb over +-64 mV in 11 steps (0.0625 mV resolution), with the higher input at VDD, and takes the sign of ``sa_q - sa_qb`` 4.3 ns after ``sae`` rises as the decision. It prints ``offset_mv``, the signed value of bl - blb at which the decision flips. ``alterparam`` and ``reset`` keep the mismatch sample across the steps.

.. list-table:: sa testbench figures, schematic, commit 61e6c37
   :header-rows: 1

   * - figure
     - tt, 27 C
     - tt, 0 C
     - tt, 70 C
     - slow, 0 C
     - slow, 70 C
     - fast, 0 C
     - fast, 70 C
     - sf, 0 C
     - sf, 70 C
     - fs, 0 C
     - fs, 70 C
   * - i_ss_ua
     - 16.5
     - 17.7
     - 14.7
     - 10.6
     - 9.1
     - 25.8
     - 21.0
     - 12.2
     - 10.3
     - 15.2
     - 12.6
   * - vov_pair_mv
     - 101
     - 99.3
     - 106
     - 84.2
     - 92.4
     - 110
     - 115
     - 87.6
     - 95.9
     - 107
     - 111
   * - gm_ratio
     - 0.93
     - 0.95
     - 0.91
     - 0.95
     - 0.91
     - 0.92
     - 0.89
     - 0.91
     - 0.88
     - 1.08
     - 1.00
   * - vth_n_mv
     - 521
     - 529
     - 506
     - 564
     - 544
     - 486
     - 463
     - 543
     - 521
     - 493
     - 471
   * - vgs_p_mv
     - 443
     - 464
     - 406
     - 500
     - 444
     - 427
     - 368
     - 417
     - 357
     - 486
     - 429
   * - headroom_mv
     - 77.6
     - 65.0
     - 100.3
     - 64.0
     - 99.8
     - 59.1
     - 95.2
     - 125.6
     - 164.3
     - 6.9
     - 41.3
   * - loop_gain
     - 4.41
     - 4.68
     - 4.08
     - 5.00
     - 4.36
     - 4.48
     - 3.96
     - 6.20
     - 5.18
     - 1.79
     - 1.90
   * - split_mv
     - 215
     - 211
     - 225
     - 179
     - 196
     - 233
     - 243
     - 186
     - 203
     - 228
     - 235
   * - steer_pct
     - 99.33
     - 99.42
     - 99.19
     - 99.29
     - 99.08
     - 99.51
     - 99.28
     - 99.27
     - 99.05
     - 99.67
     - 99.39
   * - split_sae_to_dout_ns
     - 1.08
     - 1.04
     - 1.13
     - 1.76
     - 1.88
     - 0.69
     - 0.76
     - 1.36
     - 1.44
     - 1.24
     - 1.35
   * - ready_margin_ps
     - 117
     - 117
     - 117
     - 220
     - 214
     - 71.2
     - 73.9
     - 159
     - 155
     - 149
     - 145
   * - sae_to_ready_ns
     - 1.14
     - 1.10
     - 1.20
     - 1.83
     - 1.95
     - 0.75
     - 0.83
     - 1.41
     - 1.50
     - 1.34
     - 1.45
   * - sae_to_dout_ns
     - 1.16
     - 1.12
     - 1.23
     - 1.85
     - 1.98
     - 0.76
     - 0.84
     - 1.43
     - 1.53
     - 1.36
     - 1.48
   * - sae_to_cut_ns
     - 1.16
     - 1.12
     - 1.21
     - 1.90
     - 2.01
     - 0.74
     - 0.81
     - 1.47
     - 1.55
     - 1.33
     - 1.43
   * - fall_at_cut_mv
     - 714
     - 732
     - 685
     - 727
     - 692
     - 720
     - 665
     - 699
     - 649
     - 705
     - 658
   * - fall_at_cut_full_mv
     - 789
     - 816
     - 744
     - 832
     - 770
     - 784
     - 709
     - 743
     - 675
     - 811
     - 743
   * - kickback_bl_decision_mv
     - 39.4
     - 43.5
     - 33.3
     - 29.4
     - 23.2
     - 51.2
     - 38.0
     - 28.3
     - 22.1
     - 38.0
     - 29.5
   * - kickback_blb_decision_mv
     - 37.9
     - 41.8
     - 32.2
     - 22.8
     - 20.4
     - 51.1
     - 37.9
     - 27.7
     - 21.7
     - 35.6
     - 28.0
   * - kickback_bl_end_mv
     - 13.4
     - 14.3
     - 12.1
     - 10.5
     - 8.8
     - 15.4
     - 13.1
     - 9.9
     - 8.9
     - 13.1
     - 11.3
   * - kickback_blb_end_mv
     - 12.2
     - 12.8
     - 11.2
     - 4.5
     - 6.4
     - 14.9
     - 12.7
     - 9.2
     - 8.5
     - 11.8
     - 10.5
   * - sa_fj
     - 20.1
     - 20.7
     - 19.1
     - 17.5
     - 16.2
     - 23.8
     - 22.0
     - 16.2
     - 14.9
     - 18.5
     - 17.2
   * - latch_fj
     - 21.6
     - 21.6
     - 21.7
     - 17.1
     - 17.1
     - 27.2
     - 27.8
     - 17.4
     - 17.4
     - 17.3
     - 17.4
   * - decision_fj
     - 41.7
     - 42.2
     - 40.8
     - 34.6
     - 33.3
     - 51.0
     - 49.8
     - 33.6
     - 32.3
     - 35.8
     - 34.5

The applied inputs lie within the rails at every corner (``inputs_in_rails`` = 1), and every read, including the 12 mV one and the full-swing ones, decides correctly and holds the decision after ``sae`` falls (``decision_errors``, ``small_errors`` and ``full_errors`` all 0). ``dout`` reaches the rails at 1.08 V and 1.32 V. The least headroom is 6.9 mV and the least loop gain 1.79, both at fs and 0 C, and the least steering 99.05% at sf and 70 C. The figures were made by::

    signoff sim signoff/korvel.toml sa --corner tt,slow,fast,sf,fs -j 1
    signoff sim signoff/korvel.toml offset --corner tt -j 2
    signoff sim signoff/korvel.toml offset --corner fs -j 1

on the schematic cells of commit 61e6c37. The first build's sizes in the same ``sa`` testbench (its latch's ready gate taken as the cut, though its tail never stops) gave 37.4 fJ for the amplifier and 37.9 fJ for the latch at tt, 1.39 ns from ``sae`` to ``ready`` at tt and 2.37 ns at slow and 70 C, and a kickback of 41 mV on bl at the end of ``sae`` at tt, against 13 mV now.

Limitations
-----------

The amplifier is slower than the revised cycle budget (0.8 ns from ``sae`` to the restoring stage at slow and 70 C). With a full-swing input, ``sae`` to ``ready`` is 1.14 ns at tt and 1.95 ns at slow and 70 C. In the whole macro on the schematic column the read at slow and 70 C takes 1.57 ns from ``sae`` to the restoring stage and 4.05 ns from clk to the last ``dout``, against 2.08 and 4.54 ns with the first build's sizes in the same run. The falling output carries I_SS alone, and the restoring stage trips only after that output has dropped by about \|VTP\| and a little more, about 0.7 V at the tail cut.

The rows hold with little to spare: steering is 99.05% at sf and 70 C, and headroom 6.9 mV and loop gain 1.79 at fs and 0 C. Steering binds I_SS from below and the loop gain binds the load width, so the amplifier's share can fall further only by an earlier trip or a shorter path from the restoring stage to ``tail_en``.

The energy of one decision, amplifier and latch with the ``dout`` load, is 41.7 fJ at tt with ``sae`` held 0.5 ns past ``ready`` (20.1 fJ amplifier, 21.6 fJ latch). In the whole macro on the schematic column the amplifiers and write drivers take 0.307 pJ and the latches 0.519 pJ of a 1.952 pJ read, against 0.547 and 0.769 pJ of 2.508 pJ with the first build's sizes (energy bench at tt, every ``dout`` toggling, the cells' initial conditions renamed to the schematic column's nets for these runs). The extracted column has not been redrawn for ``tail_en`` yet.

At fs and 0 C the transient common-mode rejection is 35.2 dB. The small-signal figure is not available there, because the mismatched operating point settles latched.

In the whole macro at fast (standby bench, schematic column, commit 61e6c37) the amplifiers and write drivers draw 0.065 uA and the latches 0.104 uA of 0.983 uA. The stack on the restoring inputs removes their leakage almost completely, and most of the rest is spread over the static gates of the latch. Lengthening those gates to 0.2 um saved less than 1 nA per column with the first build's sizes and cost about 0.2 ns, so it was not done.
