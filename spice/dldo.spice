* dldo: misty-drop top level, blocks and the wires between them

.subckt dldo vdd vss vref vout clk en test code0 code1 code2 code3 code4 code5 code6 code7 dout

xcmp vref vout en d db vrefp vdd vss lttc
xwin vrefp vout en far_above far_below deep_below vdd vss window
xlatch clk latch_en d db q vdd vss sa_latch
xctrl clk en test code0 code1 code2 code3 code4 code5 code6 code7 q
+ far_above far_below deep_below sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 pd bleed boost ready latch_en vdd vss ctrl
xdrv sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 g0 g1 g2 g3 g4 g5 g6 g7 vdd vss array_driver
xpass vdd vss vout g0 g1 g2 g3 g4 g5 g6 g7 pass_array
xpd vout pd bleed boost vdd vss pulldown
xmux q ready test dout vdd vss test_mux

* routing between blocks, estimated from a 150 um by 100 um floorplan
* clock, enable and reference cross the macro to the latch, the controller and the comparator
xwclk clk vss cparasitic c=15f
xwvref vref vss cparasitic c=15f
xwenable en vss cparasitic c=15f
xwd d vss cparasitic c=4f
xwdb db vss cparasitic c=4f
xwq q vss cparasitic c=6f
xwfa far_above vss cparasitic c=6f
xwfb far_below vss cparasitic c=6f
xwdeep deep_below vss cparasitic c=6f
xwen latch_en vss cparasitic c=4f
xwrd ready vss cparasitic c=4f
xwpd pd vss cparasitic c=4f
xwbl bleed vss cparasitic c=4f
xwbs boost vss cparasitic c=4f
xws0 sw0 vss cparasitic c=5f
xws1 sw1 vss cparasitic c=5f
xws2 sw2 vss cparasitic c=5f
xws3 sw3 vss cparasitic c=5f
xws4 sw4 vss cparasitic c=5f
xws5 sw5 vss cparasitic c=5f
xws6 sw6 vss cparasitic c=5f
xws7 sw7 vss cparasitic c=5f
.ends dldo
