Tile library
============

The ``tiles`` package draws every device from SKY130 layers in Magic. A transistor finger is a poly gate across a diffusion strip. Each diffusion column between fingers carries contacts, local interconnect and a metal1 strap that rises to its net's metal2 rail above the row. Gates are strapped in metal1 rows below the diffusion. Generators write the layout and, separately, a netlist typed from their own parameters, so LVS compares two independent views.

Differential pairs
------------------

A pair is one row of fingers between dummy fingers, inside a guard ring 0.3 um away. The interdigitated style shares drains between fingers of one device. The centroid style (A, then BB AA ... pairs, then A) puts both devices' centroids on the row's centre. A centroid pair with two fingers a device has drain columns of A at both ends, so its dummies and end columns add junction area to da only. At the low tails of the sweep this leakage gives a few uV of offset, about 4 uV for pair_p_cc2 at tt on the schematic (tests/bench.test) and 11.6 uV after extraction at ff, 125 C.

Offset bench
------------

The pair bench (benches/pair.sp, written by ``make benches``) biases each sweep pair at its design current: a tail of 0.5 uA a square of one device for NMOS and 0.25 uA a square for PMOS, so each device runs near the moderate-inversion current it will see in the block. The gates sit at 0.667 VDD (NMOS) or 0.2 VDD (PMOS), both drains are held at one voltage by 0 V sources, and a DC sweep of the differential input from -1 mV to 1 mV finds where the drain currents are equal. The bench prints that input's magnitude as ``offset_uv``. An offset beyond 1 mV leaves the measure empty and ngspice reports an error, which voids the run.

The figures below come from ``signoff run signoff/tiles.toml`` on 2026-12-24, after RC extraction, in uV:

.. list-table::
   :header-rows: 1

   * - Cell
     - Type, w/l (um), fingers, style
     - tt
     - ss, -40 C
     - ff, 125 C
   * - pair_n_min
     - n, 0.42/0.15, 1, interdigitated
     - 3.8
     - 3.4
     - 4.6
   * - pair_n_id2
     - n, 1/0.15, 2, interdigitated
     - 25.3
     - 26.0
     - 25.3
   * - pair_n_id3
     - n, 2/0.5, 3, interdigitated, no dummies
     - 0.0
     - 0.0
     - 0.0
   * - pair_n_cc2
     - n, 1/0.15, 2, centroid
     - 13.1
     - 11.5
     - 16.4
   * - pair_n_cc4
     - n, 4/1, 4, centroid, 2 dummies
     - 0.2
     - 0.2
     - 0.9
   * - pair_n_long
     - n, 0.42/4, 1, interdigitated
     - 0.0
     - 0.0
     - 5.3
   * - pair_p_min
     - p, 0.42/0.15, 1, interdigitated
     - 9.7
     - 6.8
     - 12.1
   * - pair_p_id2
     - p, 2/0.5, 2, interdigitated, no dummies
     - 0.0
     - 0.0
     - 0.0
   * - pair_p_id5
     - p, 1/0.15, 5, interdigitated
     - 2.6
     - 2.0
     - 3.3
   * - pair_p_cc2
     - p, 0.42/2, 2, centroid
     - 4.2
     - 3.3
     - 11.6
   * - pair_p_cc6
     - p, 5/0.5, 6, centroid, 2 dummies
     - 0.4
     - 0.3
     - 0.7
   * - pair_p_wide
     - p, 10/1, 2, centroid
     - 0.2
     - 0.2
     - 1.5

The worst, 26.0 uV, is pair_n_id2. With two fingers a device the interdigitated order is AA BB, so the two devices see different lengths of source rail, and the short, wide fingers carry 13 uA. Use the centroid style where a pair's offset matters. The bench was first run at 2 uA a square, where pair_n_id2 gave about 105 uV, so the design current above is part of the figure.

Guard rings
-----------

A ring is a closed annulus of tap with contacts, local interconnect and metal1, and optionally metal2 above it. An n-tap ring sits in n-well that extends 0.18 um beyond it. ``make check-rings`` reads each built pair's layout and checks that its transistors are inside a closed ring of the right kind. ``make check-ring-nets`` extracts each ring cell in Magic and checks that it is the one net b, with no device. That check stands in for LVS on the ring cells, which signoff's lvs refuses because their netlist holds no device (see signoff/pending).
