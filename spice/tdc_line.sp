* ------------------------------------------------------------------------------
* tdc_line.sp  75-cell delay line with tap samplers and buffers
* ------------------------------------------------------------------------------

* Written by spice/make_tdc_line.py; edit that script, not this file.

.subckt tdc_line CLK_P CLK_N RUN8 RUN7 RUN6 RUN5 RUN4 RUN3 RUN2 RUN1 RUN0 RUN_B8 RUN_B7 RUN_B6
+ RUN_B5 RUN_B4 RUN_B3 RUN_B2 RUN_B1 RUN_B0 HOLD TAP71 TAP70 TAP69 TAP68 TAP67 TAP66 TAP65 TAP64
+ TAP63 TAP62 TAP61 TAP60 TAP59 TAP58 TAP57 TAP56 TAP55 TAP54 TAP53 TAP52 TAP51 TAP50 TAP49 TAP48
+ TAP47 TAP46 TAP45 TAP44 TAP43 TAP42 TAP41 TAP40 TAP39 TAP38 TAP37 TAP36 TAP35 TAP34 TAP33 TAP32
+ TAP31 TAP30 TAP29 TAP28 TAP27 TAP26 TAP25 TAP24 TAP23 TAP22 TAP21 TAP20 TAP19 TAP18 TAP17 TAP16
+ TAP15 TAP14 TAP13 TAP12 TAP11 TAP10 TAP9 TAP8 TAP7 TAP6 TAP5 TAP4 TAP3 TAP2 TAP1 TAP0 VDD VSS

* ------------------------------------------------------------------------------
* Segment rails
* ------------------------------------------------------------------------------

* One header and footer pair for each RUN leaf, shared by its cells.

xgate0   vh0 vl0 RUN0 RUN_B0 VDD VSS segment_gate
xgate1   vh1 vl1 RUN1 RUN_B1 VDD VSS segment_gate
xgate2   vh2 vl2 RUN2 RUN_B2 VDD VSS segment_gate
xgate3   vh3 vl3 RUN3 RUN_B3 VDD VSS segment_gate
xgate4   vh4 vl4 RUN4 RUN_B4 VDD VSS segment_gate
xgate5   vh5 vl5 RUN5 RUN_B5 VDD VSS segment_gate
xgate6   vh6 vl6 RUN6 RUN_B6 VDD VSS segment_gate
xgate7   vh7 vl7 RUN7 RUN_B7 VDD VSS segment_gate
xgate8   vh8 vl8 RUN8 RUN_B8 VDD VSS segment_gate

* ------------------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------------------

* Cells 0 and 1 are lead dummies, cells 2 to 73 carry taps 0 to 71 and cell 74
* is the tail dummy. The rails are twisted between cells, so each rail is one
* inverter chain. Every cell is its own instance for mismatch.

xcell0   CLK_P CLK_N p0 n0 RUN0 RUN_B0 VDD VSS sp0 sn0 vh0 vl0 delay_cell
xcell1   n0 p0 p1 n1 RUN0 RUN_B0 VDD VSS sp1 sn1 vh0 vl0 delay_cell
xcell2   n1 p1 p2 n2 RUN0 RUN_B0 VDD VSS sp2 sn2 vh0 vl0 delay_cell
xcell3   n2 p2 p3 n3 RUN0 RUN_B0 VDD VSS sp3 sn3 vh0 vl0 delay_cell
xcell4   n3 p3 p4 n4 RUN0 RUN_B0 VDD VSS sp4 sn4 vh0 vl0 delay_cell
xcell5   n4 p4 p5 n5 RUN0 RUN_B0 VDD VSS sp5 sn5 vh0 vl0 delay_cell
xcell6   n5 p5 p6 n6 RUN0 RUN_B0 VDD VSS sp6 sn6 vh0 vl0 delay_cell
xcell7   n6 p6 p7 n7 RUN0 RUN_B0 VDD VSS sp7 sn7 vh0 vl0 delay_cell
xcell8   n7 p7 p8 n8 RUN0 RUN_B0 VDD VSS sp8 sn8 vh0 vl0 delay_cell
xcell9   n8 p8 p9 n9 RUN1 RUN_B1 VDD VSS sp9 sn9 vh1 vl1 delay_cell
xcell10  n9 p9 p10 n10 RUN1 RUN_B1 VDD VSS sp10 sn10 vh1 vl1 delay_cell
xcell11  n10 p10 p11 n11 RUN1 RUN_B1 VDD VSS sp11 sn11 vh1 vl1 delay_cell
xcell12  n11 p11 p12 n12 RUN1 RUN_B1 VDD VSS sp12 sn12 vh1 vl1 delay_cell
xcell13  n12 p12 p13 n13 RUN1 RUN_B1 VDD VSS sp13 sn13 vh1 vl1 delay_cell
xcell14  n13 p13 p14 n14 RUN1 RUN_B1 VDD VSS sp14 sn14 vh1 vl1 delay_cell
xcell15  n14 p14 p15 n15 RUN1 RUN_B1 VDD VSS sp15 sn15 vh1 vl1 delay_cell
xcell16  n15 p15 p16 n16 RUN1 RUN_B1 VDD VSS sp16 sn16 vh1 vl1 delay_cell
xcell17  n16 p16 p17 n17 RUN1 RUN_B1 VDD VSS sp17 sn17 vh1 vl1 delay_cell
xcell18  n17 p17 p18 n18 RUN2 RUN_B2 VDD VSS sp18 sn18 vh2 vl2 delay_cell
xcell19  n18 p18 p19 n19 RUN2 RUN_B2 VDD VSS sp19 sn19 vh2 vl2 delay_cell
xcell20  n19 p19 p20 n20 RUN2 RUN_B2 VDD VSS sp20 sn20 vh2 vl2 delay_cell
xcell21  n20 p20 p21 n21 RUN2 RUN_B2 VDD VSS sp21 sn21 vh2 vl2 delay_cell
xcell22  n21 p21 p22 n22 RUN2 RUN_B2 VDD VSS sp22 sn22 vh2 vl2 delay_cell
xcell23  n22 p22 p23 n23 RUN2 RUN_B2 VDD VSS sp23 sn23 vh2 vl2 delay_cell
xcell24  n23 p23 p24 n24 RUN2 RUN_B2 VDD VSS sp24 sn24 vh2 vl2 delay_cell
xcell25  n24 p24 p25 n25 RUN2 RUN_B2 VDD VSS sp25 sn25 vh2 vl2 delay_cell
xcell26  n25 p25 p26 n26 RUN2 RUN_B2 VDD VSS sp26 sn26 vh2 vl2 delay_cell
xcell27  n26 p26 p27 n27 RUN3 RUN_B3 VDD VSS sp27 sn27 vh3 vl3 delay_cell
xcell28  n27 p27 p28 n28 RUN3 RUN_B3 VDD VSS sp28 sn28 vh3 vl3 delay_cell
xcell29  n28 p28 p29 n29 RUN3 RUN_B3 VDD VSS sp29 sn29 vh3 vl3 delay_cell
xcell30  n29 p29 p30 n30 RUN3 RUN_B3 VDD VSS sp30 sn30 vh3 vl3 delay_cell
xcell31  n30 p30 p31 n31 RUN3 RUN_B3 VDD VSS sp31 sn31 vh3 vl3 delay_cell
xcell32  n31 p31 p32 n32 RUN3 RUN_B3 VDD VSS sp32 sn32 vh3 vl3 delay_cell
xcell33  n32 p32 p33 n33 RUN3 RUN_B3 VDD VSS sp33 sn33 vh3 vl3 delay_cell
xcell34  n33 p33 p34 n34 RUN3 RUN_B3 VDD VSS sp34 sn34 vh3 vl3 delay_cell
xcell35  n34 p34 p35 n35 RUN4 RUN_B4 VDD VSS sp35 sn35 vh4 vl4 delay_cell
xcell36  n35 p35 p36 n36 RUN4 RUN_B4 VDD VSS sp36 sn36 vh4 vl4 delay_cell
xcell37  n36 p36 p37 n37 RUN4 RUN_B4 VDD VSS sp37 sn37 vh4 vl4 delay_cell
xcell38  n37 p37 p38 n38 RUN4 RUN_B4 VDD VSS sp38 sn38 vh4 vl4 delay_cell
xcell39  n38 p38 p39 n39 RUN4 RUN_B4 VDD VSS sp39 sn39 vh4 vl4 delay_cell
xcell40  n39 p39 p40 n40 RUN4 RUN_B4 VDD VSS sp40 sn40 vh4 vl4 delay_cell
xcell41  n40 p40 p41 n41 RUN4 RUN_B4 VDD VSS sp41 sn41 vh4 vl4 delay_cell
xcell42  n41 p41 p42 n42 RUN4 RUN_B4 VDD VSS sp42 sn42 vh4 vl4 delay_cell
xcell43  n42 p42 p43 n43 RUN5 RUN_B5 VDD VSS sp43 sn43 vh5 vl5 delay_cell
xcell44  n43 p43 p44 n44 RUN5 RUN_B5 VDD VSS sp44 sn44 vh5 vl5 delay_cell
xcell45  n44 p44 p45 n45 RUN5 RUN_B5 VDD VSS sp45 sn45 vh5 vl5 delay_cell
xcell46  n45 p45 p46 n46 RUN5 RUN_B5 VDD VSS sp46 sn46 vh5 vl5 delay_cell
xcell47  n46 p46 p47 n47 RUN5 RUN_B5 VDD VSS sp47 sn47 vh5 vl5 delay_cell
xcell48  n47 p47 p48 n48 RUN5 RUN_B5 VDD VSS sp48 sn48 vh5 vl5 delay_cell
xcell49  n48 p48 p49 n49 RUN5 RUN_B5 VDD VSS sp49 sn49 vh5 vl5 delay_cell
xcell50  n49 p49 p50 n50 RUN5 RUN_B5 VDD VSS sp50 sn50 vh5 vl5 delay_cell
xcell51  n50 p50 p51 n51 RUN6 RUN_B6 VDD VSS sp51 sn51 vh6 vl6 delay_cell
xcell52  n51 p51 p52 n52 RUN6 RUN_B6 VDD VSS sp52 sn52 vh6 vl6 delay_cell
xcell53  n52 p52 p53 n53 RUN6 RUN_B6 VDD VSS sp53 sn53 vh6 vl6 delay_cell
xcell54  n53 p53 p54 n54 RUN6 RUN_B6 VDD VSS sp54 sn54 vh6 vl6 delay_cell
xcell55  n54 p54 p55 n55 RUN6 RUN_B6 VDD VSS sp55 sn55 vh6 vl6 delay_cell
xcell56  n55 p55 p56 n56 RUN6 RUN_B6 VDD VSS sp56 sn56 vh6 vl6 delay_cell
xcell57  n56 p56 p57 n57 RUN6 RUN_B6 VDD VSS sp57 sn57 vh6 vl6 delay_cell
xcell58  n57 p57 p58 n58 RUN6 RUN_B6 VDD VSS sp58 sn58 vh6 vl6 delay_cell
xcell59  n58 p58 p59 n59 RUN7 RUN_B7 VDD VSS sp59 sn59 vh7 vl7 delay_cell
xcell60  n59 p59 p60 n60 RUN7 RUN_B7 VDD VSS sp60 sn60 vh7 vl7 delay_cell
xcell61  n60 p60 p61 n61 RUN7 RUN_B7 VDD VSS sp61 sn61 vh7 vl7 delay_cell
xcell62  n61 p61 p62 n62 RUN7 RUN_B7 VDD VSS sp62 sn62 vh7 vl7 delay_cell
xcell63  n62 p62 p63 n63 RUN7 RUN_B7 VDD VSS sp63 sn63 vh7 vl7 delay_cell
xcell64  n63 p63 p64 n64 RUN7 RUN_B7 VDD VSS sp64 sn64 vh7 vl7 delay_cell
xcell65  n64 p64 p65 n65 RUN7 RUN_B7 VDD VSS sp65 sn65 vh7 vl7 delay_cell
xcell66  n65 p65 p66 n66 RUN7 RUN_B7 VDD VSS sp66 sn66 vh7 vl7 delay_cell
xcell67  n66 p66 p67 n67 RUN8 RUN_B8 VDD VSS sp67 sn67 vh8 vl8 delay_cell
xcell68  n67 p67 p68 n68 RUN8 RUN_B8 VDD VSS sp68 sn68 vh8 vl8 delay_cell
xcell69  n68 p68 p69 n69 RUN8 RUN_B8 VDD VSS sp69 sn69 vh8 vl8 delay_cell
xcell70  n69 p69 p70 n70 RUN8 RUN_B8 VDD VSS sp70 sn70 vh8 vl8 delay_cell
xcell71  n70 p70 p71 n71 RUN8 RUN_B8 VDD VSS sp71 sn71 vh8 vl8 delay_cell
xcell72  n71 p71 p72 n72 RUN8 RUN_B8 VDD VSS sp72 sn72 vh8 vl8 delay_cell
xcell73  n72 p72 p73 n73 RUN8 RUN_B8 VDD VSS sp73 sn73 vh8 vl8 delay_cell
xcell74  n73 p73 p74 n74 RUN8 RUN_B8 VDD VSS sp74 sn74 vh8 vl8 delay_cell

* ------------------------------------------------------------------------------
* Tap buffers
* ------------------------------------------------------------------------------

* Tap k reads SAMPLE_P of cell k + 2 for even k and SAMPLE_N for odd k, so every
* TAP bit is the clock level at stop. The other output gets an equal buffer whose
* output is unused, so that both sampler outputs carry the same load.

xtap0   sp2   HOLD TAP0   VDD VSS tap_buffer
xbal0   sn2   HOLD bal0    VDD VSS tap_buffer
xtap1   sn3   HOLD TAP1   VDD VSS tap_buffer
xbal1   sp3   HOLD bal1    VDD VSS tap_buffer
xtap2   sp4   HOLD TAP2   VDD VSS tap_buffer
xbal2   sn4   HOLD bal2    VDD VSS tap_buffer
xtap3   sn5   HOLD TAP3   VDD VSS tap_buffer
xbal3   sp5   HOLD bal3    VDD VSS tap_buffer
xtap4   sp6   HOLD TAP4   VDD VSS tap_buffer
xbal4   sn6   HOLD bal4    VDD VSS tap_buffer
xtap5   sn7   HOLD TAP5   VDD VSS tap_buffer
xbal5   sp7   HOLD bal5    VDD VSS tap_buffer
xtap6   sp8   HOLD TAP6   VDD VSS tap_buffer
xbal6   sn8   HOLD bal6    VDD VSS tap_buffer
xtap7   sn9   HOLD TAP7   VDD VSS tap_buffer
xbal7   sp9   HOLD bal7    VDD VSS tap_buffer
xtap8   sp10  HOLD TAP8   VDD VSS tap_buffer
xbal8   sn10  HOLD bal8    VDD VSS tap_buffer
xtap9   sn11  HOLD TAP9   VDD VSS tap_buffer
xbal9   sp11  HOLD bal9    VDD VSS tap_buffer
xtap10  sp12  HOLD TAP10  VDD VSS tap_buffer
xbal10  sn12  HOLD bal10   VDD VSS tap_buffer
xtap11  sn13  HOLD TAP11  VDD VSS tap_buffer
xbal11  sp13  HOLD bal11   VDD VSS tap_buffer
xtap12  sp14  HOLD TAP12  VDD VSS tap_buffer
xbal12  sn14  HOLD bal12   VDD VSS tap_buffer
xtap13  sn15  HOLD TAP13  VDD VSS tap_buffer
xbal13  sp15  HOLD bal13   VDD VSS tap_buffer
xtap14  sp16  HOLD TAP14  VDD VSS tap_buffer
xbal14  sn16  HOLD bal14   VDD VSS tap_buffer
xtap15  sn17  HOLD TAP15  VDD VSS tap_buffer
xbal15  sp17  HOLD bal15   VDD VSS tap_buffer
xtap16  sp18  HOLD TAP16  VDD VSS tap_buffer
xbal16  sn18  HOLD bal16   VDD VSS tap_buffer
xtap17  sn19  HOLD TAP17  VDD VSS tap_buffer
xbal17  sp19  HOLD bal17   VDD VSS tap_buffer
xtap18  sp20  HOLD TAP18  VDD VSS tap_buffer
xbal18  sn20  HOLD bal18   VDD VSS tap_buffer
xtap19  sn21  HOLD TAP19  VDD VSS tap_buffer
xbal19  sp21  HOLD bal19   VDD VSS tap_buffer
xtap20  sp22  HOLD TAP20  VDD VSS tap_buffer
xbal20  sn22  HOLD bal20   VDD VSS tap_buffer
xtap21  sn23  HOLD TAP21  VDD VSS tap_buffer
xbal21  sp23  HOLD bal21   VDD VSS tap_buffer
xtap22  sp24  HOLD TAP22  VDD VSS tap_buffer
xbal22  sn24  HOLD bal22   VDD VSS tap_buffer
xtap23  sn25  HOLD TAP23  VDD VSS tap_buffer
xbal23  sp25  HOLD bal23   VDD VSS tap_buffer
xtap24  sp26  HOLD TAP24  VDD VSS tap_buffer
xbal24  sn26  HOLD bal24   VDD VSS tap_buffer
xtap25  sn27  HOLD TAP25  VDD VSS tap_buffer
xbal25  sp27  HOLD bal25   VDD VSS tap_buffer
xtap26  sp28  HOLD TAP26  VDD VSS tap_buffer
xbal26  sn28  HOLD bal26   VDD VSS tap_buffer
xtap27  sn29  HOLD TAP27  VDD VSS tap_buffer
xbal27  sp29  HOLD bal27   VDD VSS tap_buffer
xtap28  sp30  HOLD TAP28  VDD VSS tap_buffer
xbal28  sn30  HOLD bal28   VDD VSS tap_buffer
xtap29  sn31  HOLD TAP29  VDD VSS tap_buffer
xbal29  sp31  HOLD bal29   VDD VSS tap_buffer
xtap30  sp32  HOLD TAP30  VDD VSS tap_buffer
xbal30  sn32  HOLD bal30   VDD VSS tap_buffer
xtap31  sn33  HOLD TAP31  VDD VSS tap_buffer
xbal31  sp33  HOLD bal31   VDD VSS tap_buffer
xtap32  sp34  HOLD TAP32  VDD VSS tap_buffer
xbal32  sn34  HOLD bal32   VDD VSS tap_buffer
xtap33  sn35  HOLD TAP33  VDD VSS tap_buffer
xbal33  sp35  HOLD bal33   VDD VSS tap_buffer
xtap34  sp36  HOLD TAP34  VDD VSS tap_buffer
xbal34  sn36  HOLD bal34   VDD VSS tap_buffer
xtap35  sn37  HOLD TAP35  VDD VSS tap_buffer
xbal35  sp37  HOLD bal35   VDD VSS tap_buffer
xtap36  sp38  HOLD TAP36  VDD VSS tap_buffer
xbal36  sn38  HOLD bal36   VDD VSS tap_buffer
xtap37  sn39  HOLD TAP37  VDD VSS tap_buffer
xbal37  sp39  HOLD bal37   VDD VSS tap_buffer
xtap38  sp40  HOLD TAP38  VDD VSS tap_buffer
xbal38  sn40  HOLD bal38   VDD VSS tap_buffer
xtap39  sn41  HOLD TAP39  VDD VSS tap_buffer
xbal39  sp41  HOLD bal39   VDD VSS tap_buffer
xtap40  sp42  HOLD TAP40  VDD VSS tap_buffer
xbal40  sn42  HOLD bal40   VDD VSS tap_buffer
xtap41  sn43  HOLD TAP41  VDD VSS tap_buffer
xbal41  sp43  HOLD bal41   VDD VSS tap_buffer
xtap42  sp44  HOLD TAP42  VDD VSS tap_buffer
xbal42  sn44  HOLD bal42   VDD VSS tap_buffer
xtap43  sn45  HOLD TAP43  VDD VSS tap_buffer
xbal43  sp45  HOLD bal43   VDD VSS tap_buffer
xtap44  sp46  HOLD TAP44  VDD VSS tap_buffer
xbal44  sn46  HOLD bal44   VDD VSS tap_buffer
xtap45  sn47  HOLD TAP45  VDD VSS tap_buffer
xbal45  sp47  HOLD bal45   VDD VSS tap_buffer
xtap46  sp48  HOLD TAP46  VDD VSS tap_buffer
xbal46  sn48  HOLD bal46   VDD VSS tap_buffer
xtap47  sn49  HOLD TAP47  VDD VSS tap_buffer
xbal47  sp49  HOLD bal47   VDD VSS tap_buffer
xtap48  sp50  HOLD TAP48  VDD VSS tap_buffer
xbal48  sn50  HOLD bal48   VDD VSS tap_buffer
xtap49  sn51  HOLD TAP49  VDD VSS tap_buffer
xbal49  sp51  HOLD bal49   VDD VSS tap_buffer
xtap50  sp52  HOLD TAP50  VDD VSS tap_buffer
xbal50  sn52  HOLD bal50   VDD VSS tap_buffer
xtap51  sn53  HOLD TAP51  VDD VSS tap_buffer
xbal51  sp53  HOLD bal51   VDD VSS tap_buffer
xtap52  sp54  HOLD TAP52  VDD VSS tap_buffer
xbal52  sn54  HOLD bal52   VDD VSS tap_buffer
xtap53  sn55  HOLD TAP53  VDD VSS tap_buffer
xbal53  sp55  HOLD bal53   VDD VSS tap_buffer
xtap54  sp56  HOLD TAP54  VDD VSS tap_buffer
xbal54  sn56  HOLD bal54   VDD VSS tap_buffer
xtap55  sn57  HOLD TAP55  VDD VSS tap_buffer
xbal55  sp57  HOLD bal55   VDD VSS tap_buffer
xtap56  sp58  HOLD TAP56  VDD VSS tap_buffer
xbal56  sn58  HOLD bal56   VDD VSS tap_buffer
xtap57  sn59  HOLD TAP57  VDD VSS tap_buffer
xbal57  sp59  HOLD bal57   VDD VSS tap_buffer
xtap58  sp60  HOLD TAP58  VDD VSS tap_buffer
xbal58  sn60  HOLD bal58   VDD VSS tap_buffer
xtap59  sn61  HOLD TAP59  VDD VSS tap_buffer
xbal59  sp61  HOLD bal59   VDD VSS tap_buffer
xtap60  sp62  HOLD TAP60  VDD VSS tap_buffer
xbal60  sn62  HOLD bal60   VDD VSS tap_buffer
xtap61  sn63  HOLD TAP61  VDD VSS tap_buffer
xbal61  sp63  HOLD bal61   VDD VSS tap_buffer
xtap62  sp64  HOLD TAP62  VDD VSS tap_buffer
xbal62  sn64  HOLD bal62   VDD VSS tap_buffer
xtap63  sn65  HOLD TAP63  VDD VSS tap_buffer
xbal63  sp65  HOLD bal63   VDD VSS tap_buffer
xtap64  sp66  HOLD TAP64  VDD VSS tap_buffer
xbal64  sn66  HOLD bal64   VDD VSS tap_buffer
xtap65  sn67  HOLD TAP65  VDD VSS tap_buffer
xbal65  sp67  HOLD bal65   VDD VSS tap_buffer
xtap66  sp68  HOLD TAP66  VDD VSS tap_buffer
xbal66  sn68  HOLD bal66   VDD VSS tap_buffer
xtap67  sn69  HOLD TAP67  VDD VSS tap_buffer
xbal67  sp69  HOLD bal67   VDD VSS tap_buffer
xtap68  sp70  HOLD TAP68  VDD VSS tap_buffer
xbal68  sn70  HOLD bal68   VDD VSS tap_buffer
xtap69  sn71  HOLD TAP69  VDD VSS tap_buffer
xbal69  sp71  HOLD bal69   VDD VSS tap_buffer
xtap70  sp72  HOLD TAP70  VDD VSS tap_buffer
xbal70  sn72  HOLD bal70   VDD VSS tap_buffer
xtap71  sn73  HOLD TAP71  VDD VSS tap_buffer
xbal71  sp73  HOLD bal71   VDD VSS tap_buffer

* ------------------------------------------------------------------------------
* Wire loads, estimated until drawn
* ------------------------------------------------------------------------------

* Straps run over a segment at a 6 um cell pitch, 54 um of Metal2 at about
* 0.15 fF/um, so 8 fF each. The rail between two cells and the branch to the
* sampler are in the 1 fF that each cell carries on each rail.

xwr0   RUN0   VSS cparasitic C=8f
xwrb0  RUN_B0 VSS cparasitic C=8f
xwr1   RUN1   VSS cparasitic C=8f
xwrb1  RUN_B1 VSS cparasitic C=8f
xwr2   RUN2   VSS cparasitic C=8f
xwrb2  RUN_B2 VSS cparasitic C=8f
xwr3   RUN3   VSS cparasitic C=8f
xwrb3  RUN_B3 VSS cparasitic C=8f
xwr4   RUN4   VSS cparasitic C=8f
xwrb4  RUN_B4 VSS cparasitic C=8f
xwr5   RUN5   VSS cparasitic C=8f
xwrb5  RUN_B5 VSS cparasitic C=8f
xwr6   RUN6   VSS cparasitic C=8f
xwrb6  RUN_B6 VSS cparasitic C=8f
xwr7   RUN7   VSS cparasitic C=8f
xwrb7  RUN_B7 VSS cparasitic C=8f
xwr8   RUN8   VSS cparasitic C=8f
xwrb8  RUN_B8 VSS cparasitic C=8f

.ends tdc_line
