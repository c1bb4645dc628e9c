Design notes
============

The comparator evaluates while CLK is high. Eight partition leaves pull the wired node E low through their diodes on a mismatch, and the high-skew inverter hsinv_4 turns the falling E into a rising MISS. The precharge driver pchbuf_8 buffers CLK to every precharge gate of one comparator. This release draws those two static cells and places them in a first tagcmp16 block. The dynamic cells follow in the next issues.

Every cell sits in a 2.72 um row on the hd site (0.46 um), with met1 rails 0.48 um wide on the cell edges, signal pins on li1 and no taps of its own. Layouts are written by the stick compiler from ``sticks/CELL.py`` and signed off as the GDS that Magic writes from ``mag/CELL.mag``.

High-skew output inverter
-------------------------

The inverter trips high so that MISS rises early on a falling E. We use a low-Vt PMOS (``pfet_01v8_lvt``) of 6.03/0.35 um against a single ``nfet_01v8`` of 0.42/0.15 um.

The sizing study asked for six PMOS fingers of 1.0 um. Those do not fit a row that meets a flipped kit row above it, because lvtn must stay 0.38 um inside the row line, and a wider finger brings a low-Vt gate within 0.74 um of the next row's high-Vt gate (lvtn.9). A low-Vt finger is therefore at most 0.675 um, and the cell carries nine fingers of 0.67 um. The cell has no hvtp, and its lvtn is pulled 0.38 um in from both side edges so that hd cells abut it cleanly. It is 15 sites wide (6.90 um), against the plan's estimate of 5 to 7.

The trip point after extraction is 0.64 to 0.70 of VDD over the four corners (``make datasheet``, doc/cells.rst), above the 0.62 of VDD that the paper used. The price is leakage. With A high, which is its state through precharge and every hit, the low-Vt PMOS leaks about 4.7 uW at ff_100C_1v95 (Liberty ``cell_leakage_power``, the mean of both input states). The input capacitance is about 17 fF at tt, which E carries besides its wire.

Precharge driver
----------------

pchbuf_8 is two hvt inverters, as in hd: a first stage of two fingers (PMOS 1.0/0.15 um, NMOS 0.65/0.15 um) and an output stage of eight. It is 11 sites wide. The output stage drives the precharge gates of eight leaves and a merge, about 20 fF, so the output stage has a fanout of four from the first. Each stage has a single poly contact at one end of its gate row. This passes DRC and LVS, but the gate resistance of the eight-finger stage has not been studied.

tagcmp16, first release
-----------------------

The block holds pchbuf_8 on CLK, with its output PCLK as a port until the leaves exist, and hsinv_4 on E, which is an input port for now. MISS carries four ``sky130_fd_sc_hd__inv_1`` as the FO4 load of the delay bench. The netlist is read through ``SYNTH_NETLIST_FILES``, so Yosys never sees it. Our instances, the four loads and the CLK, PCLK and E nets are ``dont_touch`` from the floorplan on, released only around the power grid, and placed FIRM off the tap columns. Before global routing, ``block/tagcmp16/check_instances.py`` compares the placed instances with the netlist and allows only taps, fill, tie cells and antenna diodes to be added. The loads are protected as well, because without that the flow added output buffers on MISS_N.
