The logic through the stock OpenROAD flow
=========================================

The logic of the macro (hub_match_logic) holds the write decoder and the priority encoder. The decoder is
combinational and raises the word select WS of entry WA while the write pulse WLP is high. The encoder registers
VALID and ADDR on the falling edge of CLK and is reset asynchronously by RESET_B, which the power-down path drives.
We take it through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2) with one script, and time the routed
design at the slow and fast Liberty corners with a 5% derate.

What is run
-----------

``make flow`` and the bench flow of the sign-off configuration both run ``scripts/flow.py``. It runs the flow from
synthesis to its final report (target ``finish``, which also streams the GDS) on two cores in a fresh folder,
build/flow/run by hand or the bench's own folder under signoff. It then reads three figures:

- router_violations: the violations left at the end of detailed routing, from the route step's metrics.
- setup_slack_ns and hold_slack_ns: OpenROAD loads the final database and its extracted SPEF once for each corner,
  with that corner's Liberty alone and the project's SDC, and reports the worst slack of each kind. The worse
  corner is printed beside each figure.

The script fails and prints no figure when the flow fails or times out (300 s), when a figure is missing or can't
be read, or when the flow's final SDC lacks the derate. The two corners are the kit's own Liberty,
sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C, which the flow also repairs against (CORNERS =
slow fast). The flow's own Liberty copies are an older revision and are not used.

Floorplan and flow settings
---------------------------

- The die is 120 µm square with the core 20 µm inside it, because a die sized from CORE_UTILIZATION is too small
  for the platform's power ring and straps. The 90 cells fill 18% of the core.
- The routing tracks follow the cells' grid (0.48 µm across and 0.42 µm up on Metal1 to Metal5), and the global
  router's layer adjustment is 0.3.
- The clock tree has at most 8 sinks per cluster, because the Liberty fanout limit of 8 holds on clock nets, and a
  buffer distance of 60 µm.
- The fill has no decap cells.
- No port buffers are inserted. The ports face the macro's own gates, whose drive and load the SDC gives.

The flow redefines CLK with its period alone after global routing, when it writes its reference-clock SDC, and every
later step then times a 50% duty cycle with CLK falling at 4.5 ns. A hook after global routing reads the project's
SDC again, so detailed routing and the final report keep the 6 ns high phase.

Clock and budgets
-----------------

The constraints follow the port timing of the architecture. The tightest legal clock is a 9 ns period with a 6 ns
high phase. Every delay is counted from CLK at the macro pin.

.. list-table::
   :header-rows: 1

   * - Path or item
     - Constraint
     - Basis
   * - CLK
     - 9 ns period, high from 0 to 6 ns
     - high at least 6 ns, low at least 3 ns
   * - MATCH to the encoder registers
     - input delay 5.0 ns max, 1.0 ns min
     - search time at most 5 ns, fastest search 1.78 ns
   * - VALID and ADDR to the host
     - output delay 0 ns, max and min
     - launched at CLK fall, settled at the next CLK rise 3 ns later
   * - RESET_B to the registers
     - max delay 5 ns, no removal check
     - released when PD falls, then CLK stays low 5 ns and high at least 6 ns before the registers' edge
   * - WA and WLP to WS
     - max delay 0.8 ns
     - WS settles before WLP opens (below)
   * - Derate
     - 0.95 early, 1.05 late
     - on every cell and net delay
   * - Drive
     - CLK and WA through 200 ohm with 100 ps edges, WLP, MATCH and RESET_B from sg13g2_buf_2
     - the host model of the benches, and the macro's own gates
   * - Load
     - 20 fF on every output
     - a wordline driver or a macro pin and the wire to it

The bound on the decoder comes from the write pulse. WA is set up 0.5 ns before CLK rises, and WS must settle
before WLP opens, or the selected wordline opens late and another can glitch. WLP opens 0.35 ns after CLK at ss,
1.08 V and 85 C and 0.16 ns at ff, 1.32 V and -40 C, so the decoder may take 0.85 ns at ss and 0.66 ns at ff. WLP
closes 2.32 ns after CLK at ss and 1.03 ns at ff, and the wordline driver brings WL below 10% 0.35 ns after WS
falls at ss. With 0.8 ns in the decoder, WL is therefore closed 3.5 ns after CLK at ss, more than 1 ns before the
inputs' hold ends at 6 ns. These pulse times come from one-off schematic runs of phase_gen and wordline_driver
alone, with WLP loaded by 10 fF and WL by 35 fF, which the project does not keep. The bound must be checked again
whenever phase_gen changes.

Note that the bound of 0.8 ns rests on the pulse as designed. A bound built on the architecture's 1 ns margin
alone, 1 ns less the 0.35 ns fall of WL, would be 0.6 ns, and this decoder misses it at slow (0.74 ns).

Results
-------

Run of ``make flow`` on commit da173cc, in 47 s of wall time on two cores. ``signoff sim signoff/hub_match.toml
flow --corner tt`` on the same commit printed the same three figures and all three rows met, and so did the bench
flow in the CI runs of commits 3b08ac5 and 7ecb27e (48 s).

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - Other corner
     - Limit
   * - Router violations
     - 0
     - one count for the routed design
     - at most 0
   * - Setup slack
     - 0.0597 ns at slow
     - 0.4928 ns at fast
     - at least 0
   * - Hold slack
     - 3.9836 ns at slow
     - 3.9851 ns at fast
     - at least 0

The router left 37 violations after its first iteration and none after the second. The worst setup path is WLP
to WS[8], 0.74 ns at slow against the 0.8 ns bound. It is 0.31 ns at fast, well inside the 0.66 ns that the
pulse allows at ff. The other paths at slow keep more slack:

.. list-table::
   :header-rows: 1

   * - Path
     - Slack at slow (ns)
   * - MATCH to the VALID register, setup
     - 0.35
   * - ADDR register to the host, setup
     - 2.36
   * - RESET_B release to the registers
     - 4.92
   * - MATCH to the ADDR registers, hold
     - 3.98

Hold slack is about 4 ns at both corners because MATCH changes at least 1 ns after CLK rises, while the encoder
last captured it at CLK fall, at least 3 ns before that rise.

Not run or not judged
---------------------

- The flow's LVS target fails as installed and is not run, nor is its KLayout DRC of the GDS.
- The typical Liberty corner is not timed.
- The SPEF is extracted once, with the platform's rules, and serves both Liberty corners.
- The slow Liberty is characterised at 125 C, above the 85 C of the specification's range, so its figures are
  pessimistic there.
- The flow's power-grid analysis runs but is not judged.
