Sense amplifier and output latch
================================

Each column of Korvel has one sense amplifier (``sense_amp``) and one output latch (``output_latch``). The sense amplifier is a source-coupled NMOS pair with its gates on ``bl`` and ``blb``, a long NMOS tail switched by ``sae`` and a cross-coupled PMOS load. While ``sae`` is low two PMOS devices hold both outputs at vdd. When ``sae`` rises the tail draws I_SS, the pair steers it towards the side with the higher bitline and the load regenerates the difference. The low output of a small-split read stops near the pair's common source, so the output latch restores it to full swing before the set-reset latch and the ``dout`` buffer.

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
     - 4.6 / 0.13
     - input pair, gate area 0.6 um2
   * - XM5
     - 0.15 / 1.0
     - tail, sets I_SS
   * - XM3, XM4
     - 10 / 0.15, two fingers
     - cross-coupled load
   * - XM6, XM7
     - 0.3 / 0.13
     - reset to vdd while ``sae`` is low

The pair length is the minimum on purpose. The kit's NMOS shows a strong reverse short-channel effect, so VTH,N at L = 0.15 um is about 100 mV higher than at 0.3 um, and at 0.13 um another 20 mV higher at fs, which buys headroom at the top of the input range. The load is short and wide (10/0.15 um): its gate makes up most of the capacitance on ``sa_q`` and ``sa_qb``, and at 0.15 um it has half the gate area of the first build's 7/0.3 um load for a lower \|VGS,P\|, which keeps the headroom and a loop gain near 2 at fs and 0 C. At 0.13 um the PMOS threshold rises (reverse short-channel effect) and the headroom is lost. It is drawn in two fingers to halve the drain area. The tail sets I_SS near 18.5 uA at tt with a small gate area (0.15 um2); more current slews the outputs faster but costs headroom at fs (failure note "Sense amplifier speed against headroom"). A larger tail couples enough channel charge into the common source on the rising ``sae`` to lift it above vdd, and the tail then needs about 0.3 ns to discharge it before either output moves.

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

A hand estimate at tt takes VTH,N = 0.45 V (L = 0.15 um, source near 0.7 V) and \|VTP\| = 0.38 V with about 20 mV of overdrive for the load, for a margin near 50 mV. The simulation gives VTH,N = 499 mV and \|VGS,P\| = 424 mV, a margin of 76 mV. The other corners are in the results table below.

Full steering
~~~~~~~~~~~~~

With the square law, the current difference of the pair is (CMOS Differential Amplifiers, Current Difference Properties)::

    I_D1 - I_D2 = 1/2 k'W/L dVin sqrt(4 I_SS / (k'W/L) - dVin^2)

and the whole of I_SS flows in one device once the split reaches::

    dVin,full = sqrt(2 I_SS / (k'W/L)) = sqrt(2) Vov

For I_SS = 15 uA and Vov = 0.1 V this is 141 mV. The pair runs in moderate inversion, where the threshold-based overdrive (VGS - VTH) at tt is only 32 mV. The testbench therefore takes k'W/L = gm^2 / (2 I_D) from the simulated gm and I_D of a pair device at balance, which is the square law's own relation between the two, and prints the matching overdrive 2 I_D / gm as ``vov_pair_mv``. It computes dVin,full from its own I_SS and k'W/L, applies 1.5 times it with the higher input at VDD, and prints the share of the tail current in the higher-input device at the moment the falling output crosses 90% of VDD. The share must be at least 99% at every corner, with the correct decision.

Offset budget
~~~~~~~~~~~~~

The kit gives a threshold sigma of 3.9 mV um (NMOS) and 2.2 mV um (PMOS), a current-factor sigma of 0.5% um and 0.33% um, each over the square root of the gate area, and a W and L sigma of 4 nm and 2 nm per device. A pair difference is sqrt(2) times one device's. The load's threshold mismatch is referred to the input by gm,P/gm,N (1.02 at tt), and current-factor, W and L mismatch by Vov/2 (50 mV).

.. list-table:: Offset budget at tt, 1 sigma
   :header-rows: 1

   * - contribution
     - hand (mV)
   * - pair threshold, 0.6 um2
     - 7.1
   * - load threshold, 1.5 um2, times 1.02
     - 2.6
   * - pair and load current factor
     - 0.5
   * - pair L (1.9% in k'W/L)
     - 1.0
   * - load L (1.9% in k'W/L)
     - 0.9
   * - pair L through the threshold (1.06 mV/nm)
     - 3.0
   * - root sum of squares
     - 8.3
   * - simulated at tt, 50 samples, sigma
     - 7.54
   * - simulated at fs, 50 samples, sigma, 0 and 70 C
     - 7.54 and 7.60

The last hand term comes from the reverse short-channel effect, which makes VTH,N fall by 1.06 mV for each nm of L near 0.15 um (simulated slope at tt). The slope at the present 0.13 um was not simulated, and the hand figures keep the 0.15 um value. With the kit's L sigma of 2 nm it is the second largest contribution, and it is the price of the short pair.

Common-mode rejection
~~~~~~~~~~~~~~~~~~~~~

Both bitlines droop together during a read by leakage, coupling and half the split. A gm mismatch in the pair turns the droop into a differential output (CMOS Differential Amplifiers, the gm-mismatch slides under Common-Mode Response with asymmetric R_D)::

    A_CM-DM = (gm1 - gm2) R / ((gm1 + gm2) R_SS + 1)

With A_DM = gm R the load R drops out of the ratio (CMOS Differential Amplifiers, Common-Mode Rejection Ratio (CMRR) Definitions)::

    CMRR = |A_DM / A_CM-DM| = ((gm1 + gm2) R_SS + 1) / ((gm1 - gm2) / gm)

The ``sa`` testbench prints the rejection three ways, and all three use one gm mismatch, ``gm_mismatch`` = 7.1%. It is one sigma of the pair's threshold difference (sqrt(2) x 3.9 mV um / sqrt(0.6 um2) = 7.1 mV) divided by 2 I_D/gm at tt (101 mV), combined in quadrature with the current-factor difference of 0.9%. The W and L terms of the offset budget are left out. In the small-signal and transient runs the mismatch is set with ``alter`` on the kit's current factor (``factuo``) of XM1 and XM2 inside the unchanged ``sense_amp`` instance. The factor is split evenly between the two devices and scaled once, so that their simulated gm at the mismatched balance point differ by exactly 7.1% of the mean (a split of 5.9% at tt). XM1, on ``bl``, is the weaker device, so the mismatch works against the testbench's 12 mV read.

.. list-table:: Common-mode rejection in dB, schematic
   :header-rows: 1

   * - corner
     - cmrr_hand_db
     - cmrr_ss_db
     - cmrr_db
   * - tt, 1.2 V, 27 C
     - 58.3
     - 45.3
     - 40.3
   * - tt, 0 C
     - 58.9
     - 45.0
     - 40.5
   * - tt, 70 C
     - 57.6
     - 45.9
     - 40.2
   * - slow, 1.08 V, 0 C
     - 59.0
     - 43.2
     - 36.8
   * - slow, 70 C
     - 57.5
     - 44.5
     - 36.6
   * - fs, 1.08 V, 70 C
     - 54.3
     - 30.7
     - 37.9
   * - fs, 0 C
     - 54.6
     - 28.8
     - 37.7

The figures were made on the schematic by ``signoff sim signoff/korvel.toml sa --corner tt -j 2`` and the same command with ``--corner slow,fs``, which also runs each corner at 0 and 70 C. At tt they are 58.3 dB by hand, 45.3 dB small-signal and 40.3 dB in the transient. The fast and sf corners were not run.

``cmrr_hand_db`` is the formula with gm of a pair device (184 uS at tt) and R_SS = 1/gds of the tail (156 kohm), both from the operating point with ``sae`` high and both inputs at VDD.

``cmrr_ss_db`` comes from an ``.ac`` at 1 kHz at the balance point of the mismatched amplifier, with both bitline sources driven in phase for A_CM-DM and in antiphase for A_DM. The balance point is unstable, since the loop gain there is 4.8, and A_DM comes out as -1.25, which is gm / (gds,N + gds,P - gm,P) from the operating point. The balance point moves against the input instead of the output growing with it, so neither gain alone describes a decision. Both differential currents reach the outputs through the same negative load, however, so their ratio depends on the pair and the tail alone and the ``.ac`` gives it directly. A linear nodal calculation from the gm, gmb and gds of all four devices and the tail at that operating point reproduces it to 0.01 dB.

The formula's small-signal model has neither body effect nor output conductance in the pair, so the common source follows the inputs to within 1/(2 gm R_SS + 1), or 1.7%. In the ``.ac`` it follows by only 0.78. At balance the drain of each pair device sits 106 mV above its source, the pair's gds is 32 uS against a gm of 184 uS, and gds and the body effect (gmb of 17 uS) carry the common-mode current in place of R_SS. The gate-source voltage of each device therefore moves by 22% of the common-mode step, and its gmb and gds terms nearly cancel the gm term. The mismatch also moves the balance point, by 3.7 mV between the two drains, and this close to the edge of saturation gds depends strongly on the drain voltage. The gds of the two devices then differ by only 3.4% while their gm differ by 7.1%, and the differential current left over sets ``cmrr_ss_db``. With gds mismatched by the same 7.1% as gm, the same linear calculation gives 70.7 dB. At fs and 0 C the drain sits only 50 mV above the source (4.5 mV of headroom), gds is about 0.57 gm, its mismatch has the opposite sign to that of gm, and the figure falls to 28.8 dB.

``cmrr_db`` reads the same 12 mV imbalance at two common-mode levels, VDD and 50 mV lower, each as the first read after the testbench's reset, and compares the output difference at the same delay after ``sae`` (the delay at which a fully steered output falls by 10%, 0.34 ns at tt). A_DM is that difference over 12 mV and A_CM-DM its change over 50 mV. At tt the lower inputs reduce the difference at that moment by 4.0%, from 6.87 mV to 6.59 mV. The figure therefore measures how the gain of the regenerating amplifier at a fixed decision time depends on the common mode, and hardly depends on gm mismatch. In copies of the testbench run at tt it was 39.4 dB without the mismatch and 38.9 dB with the mismatch reversed, while a 6 mV and a 24 mV imbalance gave 48.6 dB and 33.4 dB. During that window the outputs are still near 1.13 V and each pair device has about 0.45 V from drain to source, four times as much as at the balance point, far from the edge of saturation where the small-signal figure loses its rejection. Referred to the input, a 50 mV droop during a 12 mV read acts as about 0.5 mV of differential input at tt.

The first build's 17 dB came from an earlier form of this transient, which compared the first read with a second read 7.5 ns later at the lower level (16.4 dB with the present sizes at tt). That figure measured the history of the common source rather than the common mode. With ``sae`` low for only 2.4 ns between the reads, the common source started the second read at 0.89 V instead of 1.11 V and the pair conducted sooner. Repeated without any common-mode step and without mismatch, the same 12 mV read gave 8.94 mV at the sense time the first time and 14.77 mV the second.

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
   * - vdd, vss
     - supply
     -

The first stage restores the amplifier's outputs to full swing. Its inputs are 1.5 um PMOS devices on ``sa_qb`` and ``sa_q`` (driving ``set`` and ``clear``); 3 um inputs tripped less than 0.03 ns earlier and loaded the amplifier more. Their common source is switched by a PMOS on ``sae_n``, which is off while ``sae`` is low, so that in standby the inputs leak through a stack of two off devices. The stage is loaded by a cross-coupled NMOS pair and pulled to vss by two NMOS reset devices while ``sae`` is low. An inverter with an NMOS threshold would not work here, because the low amplifier output stops near the common source (measured at 0.51 V at tt and 0.66 V at the fast corner with the first build's sizes). The cross-coupled NMOS pair holds both ``set`` and ``clear`` low while both amplifier outputs dip together before the load conducts, so the latch does not switch on that dip. A NOR2 and a NOR3 form the set-reset latch, with ``rst`` on the NOR3 side so that it forces ``dout`` low. One inverter on ``state_n`` drives ``dout`` into a flip-flop's D input and 10 fF of wire.

``ready`` is an AOI22 of (``set``, ``state``) and (``clear``, ``state_n``) followed by an inverter, where ``state`` drives the ``dout`` buffer and ``state_n`` is its complement in the latch. ``state`` is the output of the NOR3, the last gate to switch when ``set`` rises, and ``state_n`` the last when ``clear`` rises, so ``ready`` rises only once both latch nodes hold the new value and the latch keeps it after ``sae`` falls. ``ready`` does not wait for the ``dout`` buffer, so it can lead ``dout`` by up to two inverter delays. It falls as soon as ``sae`` resets ``set`` and ``clear``. When a read returns the value already held, ``ready`` rises as soon as ``set`` or ``clear`` does.

Testbenches
-----------

Both testbenches drive the bitlines through 10 kohm kit resistors (``rhigh``) into 20 fF, drive ``sae`` and ``rst`` through ``sg13g2_buf_2`` from sources with 100 ps edges, and load ``dout`` with an ``sg13g2_dfrbp_1`` D input and 10 fF.

``benches/sa.sp`` finds the balance point with ``sae`` high and both inputs at VDD, computes the full-steering split, and then runs two reads in one transient (bl high, then blb high) at 1.5 times that split. Each decision is checked on ``dout`` after ``sae`` has fallen, so the latch must hold it, and ``ready_margin_ps`` is the time from the latch node switching (``state`` or ``state_n``) to ``ready`` rising, worst of both reads. Before the transients, ``cmrr_hand_db`` is taken from the balance point and an ``.ac`` of the mismatched amplifier gives ``cmrr_ss_db``. A third transient, with the pair mismatched, reads a 12 mV imbalance at VDD and then 50 mV lower and checks that ``dout`` is correct for that small input, and a short fourth one repeats the first read at the lower level for ``cmrr_db``. The next reads a full-swing input as in the macro (bl at VDD and blb settling to 0.1 V, then the reverse) with ``sae`` high for 3 ns, and prints the worse of the two directions as ``sae_to_ready_ns`` and ``sae_to_dout_ns``. The last run repeats it with ``sae`` held 0.5 ns past that ``ready``, as the timing control would hold it, and prints ``decision_fj``, the energy drawn from vdd by the amplifier and latch (the ``dout`` load included) over the second read, less the standby current. ``benches/offset.sp`` bisects bl - blb over +-64 mV in 11 steps (0.0625 mV resolution), with the higher input at VDD, and takes the sign of ``sa_q - sa_qb`` 4.3 ns after ``sae`` rises as the decision. It prints ``offset_mv``, the signed value of bl - blb at which the decision flips. ``alterparam`` and ``reset`` keep the mismatch sample across the steps.

.. list-table:: sa testbench figures, each corner at its own temperature
   :header-rows: 1

   * - figure
     - tt
     - fs
     - slow
     - fast
     - sf
   * - i_ss_ua
     - 18.5
     - 14.4
     - 12.2
     - 23.7
     - 13.9
   * - vov_pair_mv
     - 100.7
     - 109.7
     - 84.3
     - 113.8
     - 87.3
   * - gm_ratio
     - 1.02
     - 1.07
     - 1.04
     - 0.97
     - 0.99
   * - vth_n_mv
     - 499
     - 451
     - 541
     - 444
     - 521
   * - vgs_p_mv
     - 424
     - 410
     - 485
     - 345
     - 401
   * - headroom_mv
     - 75.7
     - 41.0
     - 56.4
     - 98.0
     - 119.9
   * - loop_gain
     - 4.76
     - 2.12
     - 5.05
     - 4.35
     - 6.57
   * - split_mv (applied)
     - 214
     - 233
     - 179
     - 241
     - 185
   * - steer_pct
     - 99.30
     - 99.37
     - 99.26
     - 99.26
     - 99.25
   * - split_sae_to_dout_ns
     - 1.32
     - 1.63
     - 2.13
     - 0.92
     - 1.65
   * - ready_margin_ps
     - 106
     - 135
     - 193
     - 67
     - 146
   * - sae_to_ready_ns (full swing)
     - 1.39
     - 1.76
     - 2.19
     - 1.01
     - 1.71
   * - sae_to_dout_ns (full swing)
     - 1.39
     - 1.75
     - 2.17
     - 1.01
     - 1.70
   * - decision_fj
     - 75
     - 60
     - 60
     - 93
     - 60

The applied inputs lie within the rails at every corner (``inputs_in_rails`` = 1), and every read, including the 12 mV one and the full-swing ones, decides correctly and holds the decision after ``sae`` falls (``decision_errors``, ``small_errors`` and ``full_errors`` all 0). ``dout`` reaches the rails at 1.08 V and 1.32 V. The figures were made by::

    signoff sim signoff/korvel.toml sa --corner tt -j 2
    signoff sim signoff/korvel.toml offset --corner tt --samples 50 -j 2

and the same commands with ``--corner fs`` (both), ``slow``, ``fast`` and ``sf`` (``sa`` only), on the sizes of commit 2e525de. The sa bench also runs each corner at 0 and 70 C; the rows hold there too, with the least headroom 4.5 mV and the least loop gain 1.96 at fs and 0 C, and the least steering 99.04% at sf and 70 C.

Limitations
-----------

The amplifier is slower than the revised cycle budget (0.8 ns from ``sae`` to the restoring stage at slow and 70 C). With a full-swing input, ``sae`` to ``ready`` is 1.39 ns at tt and 2.19 ns at slow, against 1.58 ns and 2.50 ns with the first build's load (7/0.3 um) and tail (0.15/1.3 um) in the same testbench. The falling output carries I_SS alone, and the restoring stage trips only after that output has dropped by about \|VTP\|. More current or a smaller load would help but loses headroom and loop gain at fs and 0 C (failure note "Sense amplifier speed against headroom").

The energy of one decision, amplifier and latch with the ``dout`` load, is 75 fJ at tt with ``sae`` held 0.5 ns past ``ready``. In the whole macro with the extracted column the amplifiers take 0.54 pJ and the latches 0.77 pJ of a 2.67 pJ read (energy bench at tt, CI run of commit dd00b24).

At fs and 0 C, where the headroom is 4.5 mV, the small-signal common-mode rejection at balance is 28.8 dB, so a 50 mV droop moves the balance point as far as 1.8 mV of differential input would. The transient figure at the same corner is 37.7 dB.

Standby leakage is above its share. A transient at the fast corner (1.32 V, 70 C) with ``sae`` and ``rst`` low and both inputs at vdd gave 14.4 nA per column for the amplifier and latch with the first build's sizes, against 17.7 nA before them; it was not rerun on the present sizes. The stack on the restoring inputs removes their leakage almost completely (0.7 nA left), and most of the rest is spread over the static gates of the latch. Lengthening those gates to 0.2 um saved less than 1 nA per column and cost about 0.2 ns, so it was not done. In the whole macro at fast (standby bench, CI run of commit dd00b24) the amplifiers and write drivers draw 0.065 uA and the latches 0.16 uA.
