bias
====

The reference is a beta multiplier built on the PMOS side, with the resistor
R1 in the source of the wide device M2 and a 1:1 NMOS mirror closing the loop.
The PMOS arrangement keeps the stack to one PMOS diode over one saturated NMOS,
which still fits at 1.62 V and -40 C on the slow corner, where pfet_01v8 needs
about 1.25 V of gate drive. The loop current is about 4 uA at tt and rises with
temperature, since it goes roughly as 1/(mu R^2).

The gm/ID values below were read from an operating point of the cell at tt
(1.8 V, 27 C) with its level-shifter load. Read at the same current densities,
the sweep tables (``make gmid``) give 9.5 for M1, 14.4 for M2, 7.8 for M3 to M5
and 10.0 for M6 (thick NMOS with its source raised by 0.5 V), within 0.6 of the
operating point.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L / nf (um)
     - gm/ID (1/V)
     - Read from
     - Reason
   * - M1
     - pfet_01v8
     - 3 / 1 / 1
     - 9.3
     - operating point, tt
     - loop diode. Mirror range, and the lowest gate drive that keeps M4 saturated at ss_cold
   * - M2
     - pfet_01v8
     - 12 / 1 / 4
     - 14.6
     - operating point, tt
     - K = 4 against M1. Its gm/ID follows from K at equal current, and R1 degenerates it
   * - R1
     - res_high_po
     - 1 / 70
     - n/a
     - operating point, tt
     - 22.6 kohm nominal, sets 4 uA at tt. res_high_po keeps the current's rise from cold to hot within 1.4 to 1.9 times
   * - M3, M4
     - nfet_01v8
     - 1 / 2 / 1
     - 7.2
     - operating point, tt
     - loop mirror at 13 times minimum length, for output resistance and matching
   * - M5
     - nfet_01v8
     - 1 / 2 / 1
     - 7.2
     - operating point, tt
     - IBN mirror, 1:1 with M3, same drain voltage within 0.2 V
   * - M6
     - nfet_g5v0d10v5
     - 2 / 1 / 1
     - 10.5
     - operating point, tt
     - IBN cascode with its gate on VDD. It holds CASC near 0.6 V while IBN sits near 3.7 V
   * - M7
     - pfet_01v8
     - 0.42 / 20 / 1
     - 2.2
     - operating point, tt
     - start-up pull-up, a current limit of 0.5 uA at tt. Its gate is PD, so it is off in power-down
   * - M8
     - nfet_01v8
     - 1 / 2 / 1
     - 4.2 (triode)
     - operating point, tt
     - senses NG. Once the loop runs it sinks several times M7's current and holds KICK near 20 mV
   * - M9
     - nfet_01v8
     - 0.42 / 0.5 / 1
     - off
     - operating point, tt
     - start-up device, pulls PG towards VSS while KICK is high
   * - M10, M11
     - pfet_01v8, nfet_01v8
     - 0.42 / 0.15 / 1
     - switch
     - operating point, tt
     - PD inverter giving PDB
   * - M12
     - pfet_01v8
     - 0.42 / 0.15 / 1
     - switch
     - operating point, tt
     - pulls PG to VDD in power-down
   * - M13
     - nfet_01v8
     - 0.42 / 0.15 / 1
     - switch
     - operating point, tt
     - pulls NG, and with it the IBN mirror gate, to VSS in power-down
   * - M14
     - nfet_01v8
     - 0.42 / 0.15 / 1
     - switch
     - operating point, tt
     - holds KICK low in power-down, so M9 stays off
