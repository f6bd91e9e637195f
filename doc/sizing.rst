Sizing sheet
============

Every device is sized by the gm/ID method from our own ngspice sweeps of the four device types (``bench/gmid/sweep.py``, ``make gmid``). The sweeps hold VDS at 0.9 V for the thin devices and 2.5 V for the thick ones, at tt and 27 C, and give gm/ID, ID/W, fT and gm*ro against gm/ID for each length. The thick NMOS is also swept with its source raised by 0.5 V and 1 V, because the level shifter's cascodes and the detector's delta-VBE pair sit above the substrate. ``bench/gmid/lookup.py`` reads a table at a chosen gm/ID, or backwards at a current density.

Mirrors and current limits sit at gm/ID 5 to 10 and at least twice minimum length, except the detector's short PBF mirrors, which run at 16 to 20 for the reason given in its section. Switching inputs and the detector's input sit high in gm/ID at the point where they decide.

.. image:: plots/gmid_nfet_01v8.png
.. image:: plots/gmid_pfet_01v8.png
.. image:: plots/gmid_nfet_g5v0d10v5.png
.. image:: plots/gmid_pfet_g5v0d10v5.png

The plots come from ``make gmid`` (ngspice sweeps of the kit's models, not of our circuits).

.. include:: sizing/bias.rst
.. include:: sizing/level_shifter.rst
.. include:: sizing/detector.rst
.. include:: sizing/driver.rst
