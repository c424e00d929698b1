Reservoir ratio against the real matchline load
===============================================

The 5 and 2 unit reservoirs were planned for a matchline of about 25 fF. With drawn diffusion areas and the
estimated wire, the first cut of match_core came out at 12.9 fF on ML and 12.6 fF on RML. The share then aimed at
Vs = 0.54 V, and the NMOS share switch, whose gate sits at VDD, ran out of overdrive before the share finished. At
slow the reservoir stopped at 0.67 V with ML at 0.335 V, and the match margin at SAE fell to 83 mV against the
87 mV that the latch offset budget needs.

We kept the reservoir counts and added four cmim units of ballast on ML and four on RML, drawn in the same array
as the reservoirs. Cml is now about 21.5 fF and Crml 21.2 fF, Vs is 0.41 V at tt and the match margin at slow is
136 mV. The ballast costs about 2.3 fJ a search through the larger recharge of the reservoir.

These figures come from a scratch testbench of match_core alone on the schematic, with its control lines driven
through 200 ohm with 100 ps edges. That testbench is not part of the project. The search bench now shows the
same margins with the real phase generator: 149.8 mV at tt and 134.9 mV at slow for the worst match, on the
schematic in the CI run of commit 8d7a25e (the HUB-MATCH datasheet, section Figures).
