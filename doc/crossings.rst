==========================
tundra-sar crossed corners
==========================

1. Runs
=======

The locked corners pair the slow process with the low supply and the cold
end, and the fast process with the high supply and the hot end. The
specification's ranges also allow the crossings below, which ``make
crossings`` runs once on each block's shortest benches through ``signoff sim
... --at`` and a scratch configuration with two extra corners for the
opposite resistor and capacitor set. The runs recorded here were made on the
schematic after the comparator change of the design notes (notes 1.14 and
1.15), with ``make crossings`` run again in full on those circuits. They are not part of CI.

The following table names the crossings.

.. list-table::
   :header-rows: 1

   * - Name
     - Process
     - Supply
     - Temperature
     - R and C
   * - ss_1v62_125c
     - ss
     - 1.62 V
     - 125 C
     - high
   * - ff_1v62_125c
     - ff
     - 1.62 V
     - 125 C
     - low
   * - ff_1v98_m40c
     - ff
     - 1.98 V
     - -40 C
     - low
   * - ss_low_rc
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_high_rc
     - ff
     - 1.98 V
     - 125 C
     - high

2. Results
==========

The following table gives each row at each crossing. A value in bold misses
its row.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss_1v62_125c
     - ff_1v62_125c
     - ff_1v98_m40c
     - ss_low_rc
     - ff_high_rc
   * - gate_ron, Ohm (2000)
     - 217.9
     - 154.1
     - 83.5
     - 153.8
     - 123.4
   * - reference_ron, Ohm (2000)
     - 1222.9
     - 901.8
     - 897.8
     - 1433.3
     - 922.0
   * - top_ron, Ohm (3000)
     - 705.9
     - 479.1
     - 175.5
     - 485.7
     - 286.7
   * - trim_span, mV (25, budget 27)
     - 39.24
     - 42.17
     - 32.70
     - 26.05 (a)
     - 45.68
   * - decision_time, ns (5, budget 4)
     - 2.21
     - 1.44
     - 1.78
     - 4.20 (a)
     - 1.26
   * - cmp_kickback, mV (1)
     - **2.02**
     - **2.64**
     - 0.10
     - 0.09
     - 0.75
   * - stress_voltage, V (0.1)
     - **0.297**
     - **0.144**
     - **0.115**
     - **0.311**
     - 0.095
   * - stress_junction, V (0.3)
     - 0.104
     - 0.131
     - 0.146
     - 0.153
     - 0.123

(a) Within the specification's limit and over the project's budget, as at
the locked slow corner (26.07 mV and 4.18 ns).

3. What failed
==============

The kickback of the comparator at full trim exceeds 1 mV at both hot
crossings with 1.62 V, where the locked fast corner (1.98 V) reads 0.79 mV.
At 1.62 V and 125 C the latch fires after about 0.9 V of fall, and the tail
keeps pulling the faster integration node into the input device's triode
region until tail_on falls (design notes, note 1.15). Two NMOS that pull
tail_on down straight from the latch nodes cut the kick to 1.55 mV at ff and
1.39 mV at ss in scratch runs of the bench, and slowed the comparator at slow
by 0.2 ns, so they were not kept. The stress row misses at four crossings on
the same bootstrap devices as at the locked corners (the gate-line cascode
at the end of tracking at ss, edge kicks of about 0.11 V to 0.14 V at ff).
Both are listed in ``signoff/pending`` as crossing_kickback and
crossing_stress. Everything else holds at every crossing. The converter
itself (``adc_dc``) was not run at the crossings.
