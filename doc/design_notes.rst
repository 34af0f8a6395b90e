Design notes
============

Each entry is a design failure met while building the schematic, with its cause and its fix.

Detector diode well
-------------------

With the well of the pfet_01v8_lvt diode tied to the op-amp output, H fell from 1.0 V to 0.55 V within
a few milliseconds of a 1 kHz input (detector block transient at tt). When the op-amp output swings to
its low rail, node D sits near 1.1 V and forward-biases the drain junction into the well, so H drains
through R_att. The well is now tied to vdd. The body effect of the 0.3 V between source and well is
small at the nanoampere currents of the diode.
