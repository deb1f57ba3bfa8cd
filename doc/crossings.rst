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
schematic and are not part of CI. They were made on the circuits of commit
7039e05 (design notes, notes 1.16, 2.5 and 2.9): ``stress`` with
``scripts/crossings.py`` after the bottom-switch change, and the other
benches with ``make crossings``'s script on that commit.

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
     - 223.0
     - 157.6
     - 84.8
     - 159.9
     - 124.8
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
     - 42.13
     - 32.40
     - 25.88 (a)
     - 45.63
   * - decision_time, ns (5, budget 4)
     - 2.26
     - 1.46
     - 1.89
     - 4.55 (a)
     - 1.28
   * - cmp_kickback, mV (1)
     - **1.86**
     - **2.44**
     - 0.10
     - 0.08
     - 0.64
   * - stress_voltage, V (0.1)
     - 0.088
     - 0.075
     - 0.0997
     - 0.098
     - 0.0997
   * - stress_junction, V (0.3)
     - 0.182
     - 0.229
     - 0.217
     - 0.182
     - 0.185

(a) Within the specification's limit and over the project's budget, as at
the locked slow corner (25.90 mV and 4.54 ns).

3. What failed
==============

The kickback of the comparator at full trim exceeds 1 mV at both hot
crossings with 1.62 V (1.86 mV at ss and 2.44 mV at ff), where the locked
fast corner (1.98 V) reads 0.67 mV. At 1.62 V and 125 C the latch fires after
about 0.9 V of fall, and the tail keeps pulling the faster integration node
into the input device's triode region until tail_on falls (design notes,
note 1.15). With an earlier comparator, two NMOS that pull tail_on down
straight from the latch nodes cut the kick to 1.55 mV at ff and 1.39 mV at ss
in scratch runs of the bench and slowed the comparator at slow by 0.2 ns, so
they were not kept. The stress row, which missed at ff, 1.98 V, -40 C and
at ss with low R and C on inverter kicks in the weighted bottom switches,
was run again after their repair (design notes, note 2.9) and now holds at
every crossing, with almost no margin at ff (0.0997 V); the bootstrap's
gate-line cascode no longer misses anywhere (0.297 V and 0.144 V before).
The kickback is listed in ``signoff/pending`` as crossing_kickback.
Everything else holds at every crossing. The converter itself (``adc_dc``)
was not run at the crossings.
