Design notes
============

The comparator evaluates while CLK is high. Eight partition leaves pull the wired node E low through their diodes on a mismatch, and the high-skew inverter hsinv_4 turns the falling E into a rising MISS. The precharge driver pchbuf_8 buffers CLK to every precharge gate of one comparator. This release draws those two static cells and places them in a first tagcmp16 block. The dynamic cells follow in the next issues.

Every cell sits in a 2.72 um row on the hd site (0.46 um), with met1 rails 0.48 um wide on the cell edges, signal pins on li1 and no taps of its own. Layouts are written by the stick compiler from ``sticks/CELL.py`` and signed off as the GDS that Magic writes from ``mag/CELL.mag``. Every extraction carries wire resistance as well as capacitance (``parasitics = "rc"`` in ``signoff/agdomi.toml``), and the Liberty tables are characterised on that netlist.

High-skew output inverter
-------------------------

The inverter turns the slowly falling E into MISS, so what matters is how soon MISS rises after a leg starts to pull E, and the inverter's own gate is part of the load on E. We use five standard-Vt PMOS fingers (``pfet_01v8``) of 0.67/0.15 um against one ``nfet_01v8`` of 0.42/0.15 um. The cell is 6 sites wide (2.76 um, 7.51 um2).

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W/L (um)
     - Fingers
   * - pull-up
     - sky130_fd_pr__pfet_01v8
     - 0.67/0.15
     - 5
   * - pull-down
     - sky130_fd_pr__nfet_01v8
     - 0.42/0.15
     - 1

The plan gave this inverter a low-Vt PMOS (``pfet_01v8_lvt``, nine fingers of 0.67/0.35 um in the first release). That device cannot be drawn so that it abuts another one in every offset. Its lvtn must stay 0.38 um from any hvtp (lvtn.9), and the flipped row above starts its hvtp at the row line, so the low-Vt fingers leave the row line free of hvtp over their whole width. Two such cells in rows that share VPWR then each leave a gap in the hvtp at the same line. Where the end of one gap lies less than 0.38 um from the start of the other, the hvtp of the two rows meets in a neck or a corner narrower than hvtp.1 or hvtp.2. Cell edges sit on the 0.46 um site grid, which is finer than twice 0.38 um, so some offset always does this, whatever hvtp the cell draws at its own corners. We tried hvtp corner pieces of 0.42 um (16 sites), and signoff's abutment check then failed hvtp.2 where two of these inverters overlapped by two sites. A standard-Vt PMOS needs only hvtp.4 (0.18 um to the gate), so the cell carries an hvtp strip of 0.38 um along the row line over its whole width, and every neighbour in every row and offset meets hvtp there as it does in hd.

The choice between the two devices was made on the path that the inverter serves. ``make hsinv-study`` runs ``benches/hsinv_vt.sp``: a leg of two 2 x 0.42 um NMOS discharges E, which carries a wire and the inverter's gate, and the inverter drives 12 fF. The table gives the time from the leg's gate to MISS at VDD/2 (run in this issue, five fingers for the standard-Vt device).

.. list-table::
   :header-rows: 1

   * - Corner
     - Wire on E
     - Low-Vt, 9 x 0.67/0.35 um (ps)
     - Standard-Vt, 5 x 0.67/0.15 um (ps)
   * - tt, 1.8 V, 25 C
     - 5 fF
     - 200
     - 130
   * - tt, 1.8 V, 25 C
     - 10 fF
     - 222
     - 161
   * - ss, 1.6 V, 100 C
     - 5 fF
     - 324
     - 209
   * - ff, 1.95 V, -40 C
     - 5 fF
     - 138
     - 92

The short standard-Vt gate has less than half the channel area, so E falls faster, and that outweighs the lower trip point. Four to five fingers are best in that run, and we take five to leave drive for the wire on MISS. The trip point after extraction is 0.52 to 0.60 of VDD over the four corners (doc/cells.rst), against 0.64 to 0.70 with the low-Vt device. A lower trip point also leaves more margin to charge sharing and noise on E. The input capacitance fell from 17.2 to 5.6 fF at tt, and the leakage at ff_100C_1v95 from about 4.7 uW to 164 nW (Liberty ``cell_leakage_power``).

The gate bar has a poly contact under every inner diffusion, tied together by li1 along the channel, so that no finger is fed through more than one poly pitch. Y joins the PMOS drains on met1. The NMOS shares the last finger, at the right-hand end.

Precharge driver
----------------

pchbuf_8 is two hvt inverters, as in hd: a first stage of two fingers (PMOS 1.0/0.15 um, NMOS 0.65/0.15 um) and an output stage of eight. It is 11 sites wide. The output stage drives the precharge gates of eight leaves and a merge, about 20 fF, so the output stage has a fanout of four from the first. Each stage has a single poly contact at one end of its gate row.

Wire resistance
---------------

The first release was characterised on capacitance only. The table gives the delay at each cell's datasheet point at tt (50 ps input slew, 12 fF for hsinv_4 and 25 fF for pchbuf_8) on both extractions. The rows before this issue come from ``python -m agdomi.timing point`` on ``signoff extract -D parasitics=c`` and ``-D parasitics=rc`` of the layouts of 50bf68b, and the rows after it from ``make rc-compare`` on this release, which runs the same steps.

.. list-table::
   :header-rows: 1

   * - Cell and layout
     - Rise, C only (ps)
     - Rise, RC (ps)
     - Fall, C only (ps)
     - Fall, RC (ps)
   * - hsinv_4, low-Vt, gate fed from one end (50bf68b)
     - 37.5
     - 45.0
     - 136.5
     - 150.0
   * - hsinv_4, standard-Vt, gate fed from one end (tried)
     - 46.8
     - 51.9
     - 105.5
     - 113.8
   * - hsinv_4, standard-Vt, strapped (this release)
     - 47.0
     - 51.1
     - 106.1
     - 113.2
   * - pchbuf_8, output gate fed from one end (50bf68b and this release)
     - 109.1
     - 123.2
     - 148.5
     - 161.5
   * - pchbuf_8, output gate strapped on met1 (tried)
     - 112.1
     - 123.4
     - 153.1
     - 165.1

In the low-Vt inverter most of the gap was its gate. Setting the resistance of A alone to zero in the RC netlist brought the rise from 45.0 to 40.1 ps. The standard-Vt gate is short and narrow, and the strap gains 0.8 ps on the rise and 0.6 ps on the fall for 0.2 ps of extra capacitance. It costs no site. What is left of the gap sits in the contacts of the diffusions, at 585 Ohm for each p-diffusion contact in the kit's extraction rules, which only more contacts per finger would reduce.

In pchbuf_8 the output stage's gate accounts for less than half of the gap (zeroing the resistance of AN brought the rise from 123.2 to 116.8 ps, and the rest is spread over VPWR, VGND, A and X). A strap needs the channel, which X crosses at every drain, so we tried poly contacts under the four supply diffusions tied on met1. That strap put 0.8 fF more on AN, much of it across the X crossings, which switch against it, and the rise came out unchanged while the fall lost 3.6 ps. pchbuf_8 therefore keeps its single contact. The figures of the strapped variant come from the same steps on a copy of the stick that is not kept.

Implants at the row corners
---------------------------

Every hd cell draws hvtp from y = 1.25 um to the row line over its whole width. Our hvt cells do the same, and hsinv_4 draws the 0.38 um strip along the row line described above. The abutment check in ``signoff/agdomi.toml`` names sixteen kit cells beside ours (``library.abuts``), chosen for their differing implant edges: the taps, fill, decaps, lpflow cells, the scan flops with their wider npc and nsdm, conb_1 with its short psdm, o21ai_0, and the 16-drive buffers and inverters. With that list, signoff's abutment check failed hvtp.1 and hvtp.2 on the first release's hsinv_4, which had no hvtp at all, at a corner where two flipped inverters met diagonally, and failed hvtp.2 again on the 16-site low-Vt cell with corner pieces. It passes on this release.

tagcmp16, first release
-----------------------

The block holds pchbuf_8 on CLK, with its output PCLK as a port until the leaves exist, and hsinv_4 on E, which is an input port for now. MISS carries four ``sky130_fd_sc_hd__inv_1`` as the FO4 load of the delay bench. The netlist is read through ``SYNTH_NETLIST_FILES``, so Yosys never sees it. Our instances, the four loads and the CLK, PCLK and E nets are ``dont_touch`` from the floorplan on, released only around the power grid, and placed FIRM off the tap columns. Before global routing, ``block/tagcmp16/check_instances.py`` compares the placed instances with the netlist and allows only taps, fill, tie cells and antenna diodes to be added. The loads are protected as well, because without that the flow added output buffers on MISS_N.

The pre-placement in ``block/tagcmp16/place_group.tcl`` stops the flow (FLW 902) on any cell that would cover a tap column. The columns follow tapcell's own rule for the platform's ``-distance 14``: the bottom and top rows of the core carry a tap every 30 sites, and the other rows one every 60 sites, from site 30 in R0 rows and from site 60 in MX rows. ``tests/test_tap_guard.py`` checks those columns against the taps that tapcell places in the same floorplan, and runs cells that cover a column by one site and cells that end or start one site clear of it, in R0, MX and top rows. Rows beside a macro also get the full set of columns from tapcell, which the guard does not model, because the block has no macro.
