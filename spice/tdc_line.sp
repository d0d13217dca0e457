* ------------------------------------------------------------------------------
* tdc_line.sp  75-cell latching delay line with tap buffers
* ------------------------------------------------------------------------------

.subckt tdc_line CLK_P CLK_N RUN8 RUN7 RUN6 RUN5 RUN4 RUN3 RUN2 RUN1 RUN0 RUN_B8 RUN_B7 RUN_B6
+ RUN_B5 RUN_B4 RUN_B3 RUN_B2 RUN_B1 RUN_B0 HOLD TAP71 TAP70 TAP69 TAP68 TAP67 TAP66 TAP65 TAP64
+ TAP63 TAP62 TAP61 TAP60 TAP59 TAP58 TAP57 TAP56 TAP55 TAP54 TAP53 TAP52 TAP51 TAP50 TAP49 TAP48
+ TAP47 TAP46 TAP45 TAP44 TAP43 TAP42 TAP41 TAP40 TAP39 TAP38 TAP37 TAP36 TAP35 TAP34 TAP33 TAP32
+ TAP31 TAP30 TAP29 TAP28 TAP27 TAP26 TAP25 TAP24 TAP23 TAP22 TAP21 TAP20 TAP19 TAP18 TAP17 TAP16
+ TAP15 TAP14 TAP13 TAP12 TAP11 TAP10 TAP9 TAP8 TAP7 TAP6 TAP5 TAP4 TAP3 TAP2 TAP1 TAP0 VDD VSS

* ------------------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------------------

* Cells 0 and 1 are lead dummies, cells 2 to 73 carry taps 0 to 71 and cell 74
* is the tail dummy. The rails are twisted between cells, so each rail is one
* inverter chain. RUN0 feeds cells 0 to 8, RUN1 9 to 17, RUN2 18 to 26, and
* RUN3 to RUN8 eight cells each. Every cell is its own instance for mismatch.
xcell0   CLK_P  CLK_N  p0   n0   RUN0 RUN_B0 VDD VSS delay_cell
xcell1   n0     p0     p1   n1   RUN0 RUN_B0 VDD VSS delay_cell
xcell2   n1     p1     p2   n2   RUN0 RUN_B0 VDD VSS delay_cell
xcell3   n2     p2     p3   n3   RUN0 RUN_B0 VDD VSS delay_cell
xcell4   n3     p3     p4   n4   RUN0 RUN_B0 VDD VSS delay_cell
xcell5   n4     p4     p5   n5   RUN0 RUN_B0 VDD VSS delay_cell
xcell6   n5     p5     p6   n6   RUN0 RUN_B0 VDD VSS delay_cell
xcell7   n6     p6     p7   n7   RUN0 RUN_B0 VDD VSS delay_cell
xcell8   n7     p7     p8   n8   RUN0 RUN_B0 VDD VSS delay_cell
xcell9   n8     p8     p9   n9   RUN1 RUN_B1 VDD VSS delay_cell
xcell10  n9     p9     p10  n10  RUN1 RUN_B1 VDD VSS delay_cell
xcell11  n10    p10    p11  n11  RUN1 RUN_B1 VDD VSS delay_cell
xcell12  n11    p11    p12  n12  RUN1 RUN_B1 VDD VSS delay_cell
xcell13  n12    p12    p13  n13  RUN1 RUN_B1 VDD VSS delay_cell
xcell14  n13    p13    p14  n14  RUN1 RUN_B1 VDD VSS delay_cell
xcell15  n14    p14    p15  n15  RUN1 RUN_B1 VDD VSS delay_cell
xcell16  n15    p15    p16  n16  RUN1 RUN_B1 VDD VSS delay_cell
xcell17  n16    p16    p17  n17  RUN1 RUN_B1 VDD VSS delay_cell
xcell18  n17    p17    p18  n18  RUN2 RUN_B2 VDD VSS delay_cell
xcell19  n18    p18    p19  n19  RUN2 RUN_B2 VDD VSS delay_cell
xcell20  n19    p19    p20  n20  RUN2 RUN_B2 VDD VSS delay_cell
xcell21  n20    p20    p21  n21  RUN2 RUN_B2 VDD VSS delay_cell
xcell22  n21    p21    p22  n22  RUN2 RUN_B2 VDD VSS delay_cell
xcell23  n22    p22    p23  n23  RUN2 RUN_B2 VDD VSS delay_cell
xcell24  n23    p23    p24  n24  RUN2 RUN_B2 VDD VSS delay_cell
xcell25  n24    p24    p25  n25  RUN2 RUN_B2 VDD VSS delay_cell
xcell26  n25    p25    p26  n26  RUN2 RUN_B2 VDD VSS delay_cell
xcell27  n26    p26    p27  n27  RUN3 RUN_B3 VDD VSS delay_cell
xcell28  n27    p27    p28  n28  RUN3 RUN_B3 VDD VSS delay_cell
xcell29  n28    p28    p29  n29  RUN3 RUN_B3 VDD VSS delay_cell
xcell30  n29    p29    p30  n30  RUN3 RUN_B3 VDD VSS delay_cell
xcell31  n30    p30    p31  n31  RUN3 RUN_B3 VDD VSS delay_cell
xcell32  n31    p31    p32  n32  RUN3 RUN_B3 VDD VSS delay_cell
xcell33  n32    p32    p33  n33  RUN3 RUN_B3 VDD VSS delay_cell
xcell34  n33    p33    p34  n34  RUN3 RUN_B3 VDD VSS delay_cell
xcell35  n34    p34    p35  n35  RUN4 RUN_B4 VDD VSS delay_cell
xcell36  n35    p35    p36  n36  RUN4 RUN_B4 VDD VSS delay_cell
xcell37  n36    p36    p37  n37  RUN4 RUN_B4 VDD VSS delay_cell
xcell38  n37    p37    p38  n38  RUN4 RUN_B4 VDD VSS delay_cell
xcell39  n38    p38    p39  n39  RUN4 RUN_B4 VDD VSS delay_cell
xcell40  n39    p39    p40  n40  RUN4 RUN_B4 VDD VSS delay_cell
xcell41  n40    p40    p41  n41  RUN4 RUN_B4 VDD VSS delay_cell
xcell42  n41    p41    p42  n42  RUN4 RUN_B4 VDD VSS delay_cell
xcell43  n42    p42    p43  n43  RUN5 RUN_B5 VDD VSS delay_cell
xcell44  n43    p43    p44  n44  RUN5 RUN_B5 VDD VSS delay_cell
xcell45  n44    p44    p45  n45  RUN5 RUN_B5 VDD VSS delay_cell
xcell46  n45    p45    p46  n46  RUN5 RUN_B5 VDD VSS delay_cell
xcell47  n46    p46    p47  n47  RUN5 RUN_B5 VDD VSS delay_cell
xcell48  n47    p47    p48  n48  RUN5 RUN_B5 VDD VSS delay_cell
xcell49  n48    p48    p49  n49  RUN5 RUN_B5 VDD VSS delay_cell
xcell50  n49    p49    p50  n50  RUN5 RUN_B5 VDD VSS delay_cell
xcell51  n50    p50    p51  n51  RUN6 RUN_B6 VDD VSS delay_cell
xcell52  n51    p51    p52  n52  RUN6 RUN_B6 VDD VSS delay_cell
xcell53  n52    p52    p53  n53  RUN6 RUN_B6 VDD VSS delay_cell
xcell54  n53    p53    p54  n54  RUN6 RUN_B6 VDD VSS delay_cell
xcell55  n54    p54    p55  n55  RUN6 RUN_B6 VDD VSS delay_cell
xcell56  n55    p55    p56  n56  RUN6 RUN_B6 VDD VSS delay_cell
xcell57  n56    p56    p57  n57  RUN6 RUN_B6 VDD VSS delay_cell
xcell58  n57    p57    p58  n58  RUN6 RUN_B6 VDD VSS delay_cell
xcell59  n58    p58    p59  n59  RUN7 RUN_B7 VDD VSS delay_cell
xcell60  n59    p59    p60  n60  RUN7 RUN_B7 VDD VSS delay_cell
xcell61  n60    p60    p61  n61  RUN7 RUN_B7 VDD VSS delay_cell
xcell62  n61    p61    p62  n62  RUN7 RUN_B7 VDD VSS delay_cell
xcell63  n62    p62    p63  n63  RUN7 RUN_B7 VDD VSS delay_cell
xcell64  n63    p63    p64  n64  RUN7 RUN_B7 VDD VSS delay_cell
xcell65  n64    p64    p65  n65  RUN7 RUN_B7 VDD VSS delay_cell
xcell66  n65    p65    p66  n66  RUN7 RUN_B7 VDD VSS delay_cell
xcell67  n66    p66    p67  n67  RUN8 RUN_B8 VDD VSS delay_cell
xcell68  n67    p67    p68  n68  RUN8 RUN_B8 VDD VSS delay_cell
xcell69  n68    p68    p69  n69  RUN8 RUN_B8 VDD VSS delay_cell
xcell70  n69    p69    p70  n70  RUN8 RUN_B8 VDD VSS delay_cell
xcell71  n70    p70    p71  n71  RUN8 RUN_B8 VDD VSS delay_cell
xcell72  n71    p71    p72  n72  RUN8 RUN_B8 VDD VSS delay_cell
xcell73  n72    p72    p73  n73  RUN8 RUN_B8 VDD VSS delay_cell
xcell74  n73    p73    p74  n74  RUN8 RUN_B8 VDD VSS delay_cell

* ------------------------------------------------------------------------------
* Tap buffers
* ------------------------------------------------------------------------------

* Tap k reads OUT_P of cell k + 2 for even k and OUT_N for odd k, so every TAP
* bit is the clock level. The other rail gets an equal buffer whose output is
* unused, because the stop edge lifts both rails together and a load on one rail
* only would turn that common-mode step into an offset.
xtap0   p2    HOLD TAP0   VDD VSS tap_buffer
xbal0   n2    HOLD bal0   VDD VSS tap_buffer
xtap1   n3    HOLD TAP1   VDD VSS tap_buffer
xbal1   p3    HOLD bal1   VDD VSS tap_buffer
xtap2   p4    HOLD TAP2   VDD VSS tap_buffer
xbal2   n4    HOLD bal2   VDD VSS tap_buffer
xtap3   n5    HOLD TAP3   VDD VSS tap_buffer
xbal3   p5    HOLD bal3   VDD VSS tap_buffer
xtap4   p6    HOLD TAP4   VDD VSS tap_buffer
xbal4   n6    HOLD bal4   VDD VSS tap_buffer
xtap5   n7    HOLD TAP5   VDD VSS tap_buffer
xbal5   p7    HOLD bal5   VDD VSS tap_buffer
xtap6   p8    HOLD TAP6   VDD VSS tap_buffer
xbal6   n8    HOLD bal6   VDD VSS tap_buffer
xtap7   n9    HOLD TAP7   VDD VSS tap_buffer
xbal7   p9    HOLD bal7   VDD VSS tap_buffer
xtap8   p10   HOLD TAP8   VDD VSS tap_buffer
xbal8   n10   HOLD bal8   VDD VSS tap_buffer
xtap9   n11   HOLD TAP9   VDD VSS tap_buffer
xbal9   p11   HOLD bal9   VDD VSS tap_buffer
xtap10  p12   HOLD TAP10  VDD VSS tap_buffer
xbal10  n12   HOLD bal10  VDD VSS tap_buffer
xtap11  n13   HOLD TAP11  VDD VSS tap_buffer
xbal11  p13   HOLD bal11  VDD VSS tap_buffer
xtap12  p14   HOLD TAP12  VDD VSS tap_buffer
xbal12  n14   HOLD bal12  VDD VSS tap_buffer
xtap13  n15   HOLD TAP13  VDD VSS tap_buffer
xbal13  p15   HOLD bal13  VDD VSS tap_buffer
xtap14  p16   HOLD TAP14  VDD VSS tap_buffer
xbal14  n16   HOLD bal14  VDD VSS tap_buffer
xtap15  n17   HOLD TAP15  VDD VSS tap_buffer
xbal15  p17   HOLD bal15  VDD VSS tap_buffer
xtap16  p18   HOLD TAP16  VDD VSS tap_buffer
xbal16  n18   HOLD bal16  VDD VSS tap_buffer
xtap17  n19   HOLD TAP17  VDD VSS tap_buffer
xbal17  p19   HOLD bal17  VDD VSS tap_buffer
xtap18  p20   HOLD TAP18  VDD VSS tap_buffer
xbal18  n20   HOLD bal18  VDD VSS tap_buffer
xtap19  n21   HOLD TAP19  VDD VSS tap_buffer
xbal19  p21   HOLD bal19  VDD VSS tap_buffer
xtap20  p22   HOLD TAP20  VDD VSS tap_buffer
xbal20  n22   HOLD bal20  VDD VSS tap_buffer
xtap21  n23   HOLD TAP21  VDD VSS tap_buffer
xbal21  p23   HOLD bal21  VDD VSS tap_buffer
xtap22  p24   HOLD TAP22  VDD VSS tap_buffer
xbal22  n24   HOLD bal22  VDD VSS tap_buffer
xtap23  n25   HOLD TAP23  VDD VSS tap_buffer
xbal23  p25   HOLD bal23  VDD VSS tap_buffer
xtap24  p26   HOLD TAP24  VDD VSS tap_buffer
xbal24  n26   HOLD bal24  VDD VSS tap_buffer
xtap25  n27   HOLD TAP25  VDD VSS tap_buffer
xbal25  p27   HOLD bal25  VDD VSS tap_buffer
xtap26  p28   HOLD TAP26  VDD VSS tap_buffer
xbal26  n28   HOLD bal26  VDD VSS tap_buffer
xtap27  n29   HOLD TAP27  VDD VSS tap_buffer
xbal27  p29   HOLD bal27  VDD VSS tap_buffer
xtap28  p30   HOLD TAP28  VDD VSS tap_buffer
xbal28  n30   HOLD bal28  VDD VSS tap_buffer
xtap29  n31   HOLD TAP29  VDD VSS tap_buffer
xbal29  p31   HOLD bal29  VDD VSS tap_buffer
xtap30  p32   HOLD TAP30  VDD VSS tap_buffer
xbal30  n32   HOLD bal30  VDD VSS tap_buffer
xtap31  n33   HOLD TAP31  VDD VSS tap_buffer
xbal31  p33   HOLD bal31  VDD VSS tap_buffer
xtap32  p34   HOLD TAP32  VDD VSS tap_buffer
xbal32  n34   HOLD bal32  VDD VSS tap_buffer
xtap33  n35   HOLD TAP33  VDD VSS tap_buffer
xbal33  p35   HOLD bal33  VDD VSS tap_buffer
xtap34  p36   HOLD TAP34  VDD VSS tap_buffer
xbal34  n36   HOLD bal34  VDD VSS tap_buffer
xtap35  n37   HOLD TAP35  VDD VSS tap_buffer
xbal35  p37   HOLD bal35  VDD VSS tap_buffer
xtap36  p38   HOLD TAP36  VDD VSS tap_buffer
xbal36  n38   HOLD bal36  VDD VSS tap_buffer
xtap37  n39   HOLD TAP37  VDD VSS tap_buffer
xbal37  p39   HOLD bal37  VDD VSS tap_buffer
xtap38  p40   HOLD TAP38  VDD VSS tap_buffer
xbal38  n40   HOLD bal38  VDD VSS tap_buffer
xtap39  n41   HOLD TAP39  VDD VSS tap_buffer
xbal39  p41   HOLD bal39  VDD VSS tap_buffer
xtap40  p42   HOLD TAP40  VDD VSS tap_buffer
xbal40  n42   HOLD bal40  VDD VSS tap_buffer
xtap41  n43   HOLD TAP41  VDD VSS tap_buffer
xbal41  p43   HOLD bal41  VDD VSS tap_buffer
xtap42  p44   HOLD TAP42  VDD VSS tap_buffer
xbal42  n44   HOLD bal42  VDD VSS tap_buffer
xtap43  n45   HOLD TAP43  VDD VSS tap_buffer
xbal43  p45   HOLD bal43  VDD VSS tap_buffer
xtap44  p46   HOLD TAP44  VDD VSS tap_buffer
xbal44  n46   HOLD bal44  VDD VSS tap_buffer
xtap45  n47   HOLD TAP45  VDD VSS tap_buffer
xbal45  p47   HOLD bal45  VDD VSS tap_buffer
xtap46  p48   HOLD TAP46  VDD VSS tap_buffer
xbal46  n48   HOLD bal46  VDD VSS tap_buffer
xtap47  n49   HOLD TAP47  VDD VSS tap_buffer
xbal47  p49   HOLD bal47  VDD VSS tap_buffer
xtap48  p50   HOLD TAP48  VDD VSS tap_buffer
xbal48  n50   HOLD bal48  VDD VSS tap_buffer
xtap49  n51   HOLD TAP49  VDD VSS tap_buffer
xbal49  p51   HOLD bal49  VDD VSS tap_buffer
xtap50  p52   HOLD TAP50  VDD VSS tap_buffer
xbal50  n52   HOLD bal50  VDD VSS tap_buffer
xtap51  n53   HOLD TAP51  VDD VSS tap_buffer
xbal51  p53   HOLD bal51  VDD VSS tap_buffer
xtap52  p54   HOLD TAP52  VDD VSS tap_buffer
xbal52  n54   HOLD bal52  VDD VSS tap_buffer
xtap53  n55   HOLD TAP53  VDD VSS tap_buffer
xbal53  p55   HOLD bal53  VDD VSS tap_buffer
xtap54  p56   HOLD TAP54  VDD VSS tap_buffer
xbal54  n56   HOLD bal54  VDD VSS tap_buffer
xtap55  n57   HOLD TAP55  VDD VSS tap_buffer
xbal55  p57   HOLD bal55  VDD VSS tap_buffer
xtap56  p58   HOLD TAP56  VDD VSS tap_buffer
xbal56  n58   HOLD bal56  VDD VSS tap_buffer
xtap57  n59   HOLD TAP57  VDD VSS tap_buffer
xbal57  p59   HOLD bal57  VDD VSS tap_buffer
xtap58  p60   HOLD TAP58  VDD VSS tap_buffer
xbal58  n60   HOLD bal58  VDD VSS tap_buffer
xtap59  n61   HOLD TAP59  VDD VSS tap_buffer
xbal59  p61   HOLD bal59  VDD VSS tap_buffer
xtap60  p62   HOLD TAP60  VDD VSS tap_buffer
xbal60  n62   HOLD bal60  VDD VSS tap_buffer
xtap61  n63   HOLD TAP61  VDD VSS tap_buffer
xbal61  p63   HOLD bal61  VDD VSS tap_buffer
xtap62  p64   HOLD TAP62  VDD VSS tap_buffer
xbal62  n64   HOLD bal62  VDD VSS tap_buffer
xtap63  n65   HOLD TAP63  VDD VSS tap_buffer
xbal63  p65   HOLD bal63  VDD VSS tap_buffer
xtap64  p66   HOLD TAP64  VDD VSS tap_buffer
xbal64  n66   HOLD bal64  VDD VSS tap_buffer
xtap65  n67   HOLD TAP65  VDD VSS tap_buffer
xbal65  p67   HOLD bal65  VDD VSS tap_buffer
xtap66  p68   HOLD TAP66  VDD VSS tap_buffer
xbal66  n68   HOLD bal66  VDD VSS tap_buffer
xtap67  n69   HOLD TAP67  VDD VSS tap_buffer
xbal67  p69   HOLD bal67  VDD VSS tap_buffer
xtap68  p70   HOLD TAP68  VDD VSS tap_buffer
xbal68  n70   HOLD bal68  VDD VSS tap_buffer
xtap69  n71   HOLD TAP69  VDD VSS tap_buffer
xbal69  p71   HOLD bal69  VDD VSS tap_buffer
xtap70  p72   HOLD TAP70  VDD VSS tap_buffer
xbal70  n72   HOLD bal70  VDD VSS tap_buffer
xtap71  n73   HOLD TAP71  VDD VSS tap_buffer
xbal71  p73   HOLD bal71  VDD VSS tap_buffer

* ------------------------------------------------------------------------------
* Wire loads, estimated until drawn
* ------------------------------------------------------------------------------

* Straps run over a segment at a 6 um cell pitch, 54 um of Metal2 at about
* 0.15 fF/um, so 8 fF each. The branch from a rail to its tap buffer is about
* 3 um, 0.5 fF, on both rails of every tapped cell. The rail between two cells
* is in the 1 fF that each cell carries.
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
xwp2   p2   VSS cparasitic C=0.5f
xwn2   n2   VSS cparasitic C=0.5f
xwp3   p3   VSS cparasitic C=0.5f
xwn3   n3   VSS cparasitic C=0.5f
xwp4   p4   VSS cparasitic C=0.5f
xwn4   n4   VSS cparasitic C=0.5f
xwp5   p5   VSS cparasitic C=0.5f
xwn5   n5   VSS cparasitic C=0.5f
xwp6   p6   VSS cparasitic C=0.5f
xwn6   n6   VSS cparasitic C=0.5f
xwp7   p7   VSS cparasitic C=0.5f
xwn7   n7   VSS cparasitic C=0.5f
xwp8   p8   VSS cparasitic C=0.5f
xwn8   n8   VSS cparasitic C=0.5f
xwp9   p9   VSS cparasitic C=0.5f
xwn9   n9   VSS cparasitic C=0.5f
xwp10  p10  VSS cparasitic C=0.5f
xwn10  n10  VSS cparasitic C=0.5f
xwp11  p11  VSS cparasitic C=0.5f
xwn11  n11  VSS cparasitic C=0.5f
xwp12  p12  VSS cparasitic C=0.5f
xwn12  n12  VSS cparasitic C=0.5f
xwp13  p13  VSS cparasitic C=0.5f
xwn13  n13  VSS cparasitic C=0.5f
xwp14  p14  VSS cparasitic C=0.5f
xwn14  n14  VSS cparasitic C=0.5f
xwp15  p15  VSS cparasitic C=0.5f
xwn15  n15  VSS cparasitic C=0.5f
xwp16  p16  VSS cparasitic C=0.5f
xwn16  n16  VSS cparasitic C=0.5f
xwp17  p17  VSS cparasitic C=0.5f
xwn17  n17  VSS cparasitic C=0.5f
xwp18  p18  VSS cparasitic C=0.5f
xwn18  n18  VSS cparasitic C=0.5f
xwp19  p19  VSS cparasitic C=0.5f
xwn19  n19  VSS cparasitic C=0.5f
xwp20  p20  VSS cparasitic C=0.5f
xwn20  n20  VSS cparasitic C=0.5f
xwp21  p21  VSS cparasitic C=0.5f
xwn21  n21  VSS cparasitic C=0.5f
xwp22  p22  VSS cparasitic C=0.5f
xwn22  n22  VSS cparasitic C=0.5f
xwp23  p23  VSS cparasitic C=0.5f
xwn23  n23  VSS cparasitic C=0.5f
xwp24  p24  VSS cparasitic C=0.5f
xwn24  n24  VSS cparasitic C=0.5f
xwp25  p25  VSS cparasitic C=0.5f
xwn25  n25  VSS cparasitic C=0.5f
xwp26  p26  VSS cparasitic C=0.5f
xwn26  n26  VSS cparasitic C=0.5f
xwp27  p27  VSS cparasitic C=0.5f
xwn27  n27  VSS cparasitic C=0.5f
xwp28  p28  VSS cparasitic C=0.5f
xwn28  n28  VSS cparasitic C=0.5f
xwp29  p29  VSS cparasitic C=0.5f
xwn29  n29  VSS cparasitic C=0.5f
xwp30  p30  VSS cparasitic C=0.5f
xwn30  n30  VSS cparasitic C=0.5f
xwp31  p31  VSS cparasitic C=0.5f
xwn31  n31  VSS cparasitic C=0.5f
xwp32  p32  VSS cparasitic C=0.5f
xwn32  n32  VSS cparasitic C=0.5f
xwp33  p33  VSS cparasitic C=0.5f
xwn33  n33  VSS cparasitic C=0.5f
xwp34  p34  VSS cparasitic C=0.5f
xwn34  n34  VSS cparasitic C=0.5f
xwp35  p35  VSS cparasitic C=0.5f
xwn35  n35  VSS cparasitic C=0.5f
xwp36  p36  VSS cparasitic C=0.5f
xwn36  n36  VSS cparasitic C=0.5f
xwp37  p37  VSS cparasitic C=0.5f
xwn37  n37  VSS cparasitic C=0.5f
xwp38  p38  VSS cparasitic C=0.5f
xwn38  n38  VSS cparasitic C=0.5f
xwp39  p39  VSS cparasitic C=0.5f
xwn39  n39  VSS cparasitic C=0.5f
xwp40  p40  VSS cparasitic C=0.5f
xwn40  n40  VSS cparasitic C=0.5f
xwp41  p41  VSS cparasitic C=0.5f
xwn41  n41  VSS cparasitic C=0.5f
xwp42  p42  VSS cparasitic C=0.5f
xwn42  n42  VSS cparasitic C=0.5f
xwp43  p43  VSS cparasitic C=0.5f
xwn43  n43  VSS cparasitic C=0.5f
xwp44  p44  VSS cparasitic C=0.5f
xwn44  n44  VSS cparasitic C=0.5f
xwp45  p45  VSS cparasitic C=0.5f
xwn45  n45  VSS cparasitic C=0.5f
xwp46  p46  VSS cparasitic C=0.5f
xwn46  n46  VSS cparasitic C=0.5f
xwp47  p47  VSS cparasitic C=0.5f
xwn47  n47  VSS cparasitic C=0.5f
xwp48  p48  VSS cparasitic C=0.5f
xwn48  n48  VSS cparasitic C=0.5f
xwp49  p49  VSS cparasitic C=0.5f
xwn49  n49  VSS cparasitic C=0.5f
xwp50  p50  VSS cparasitic C=0.5f
xwn50  n50  VSS cparasitic C=0.5f
xwp51  p51  VSS cparasitic C=0.5f
xwn51  n51  VSS cparasitic C=0.5f
xwp52  p52  VSS cparasitic C=0.5f
xwn52  n52  VSS cparasitic C=0.5f
xwp53  p53  VSS cparasitic C=0.5f
xwn53  n53  VSS cparasitic C=0.5f
xwp54  p54  VSS cparasitic C=0.5f
xwn54  n54  VSS cparasitic C=0.5f
xwp55  p55  VSS cparasitic C=0.5f
xwn55  n55  VSS cparasitic C=0.5f
xwp56  p56  VSS cparasitic C=0.5f
xwn56  n56  VSS cparasitic C=0.5f
xwp57  p57  VSS cparasitic C=0.5f
xwn57  n57  VSS cparasitic C=0.5f
xwp58  p58  VSS cparasitic C=0.5f
xwn58  n58  VSS cparasitic C=0.5f
xwp59  p59  VSS cparasitic C=0.5f
xwn59  n59  VSS cparasitic C=0.5f
xwp60  p60  VSS cparasitic C=0.5f
xwn60  n60  VSS cparasitic C=0.5f
xwp61  p61  VSS cparasitic C=0.5f
xwn61  n61  VSS cparasitic C=0.5f
xwp62  p62  VSS cparasitic C=0.5f
xwn62  n62  VSS cparasitic C=0.5f
xwp63  p63  VSS cparasitic C=0.5f
xwn63  n63  VSS cparasitic C=0.5f
xwp64  p64  VSS cparasitic C=0.5f
xwn64  n64  VSS cparasitic C=0.5f
xwp65  p65  VSS cparasitic C=0.5f
xwn65  n65  VSS cparasitic C=0.5f
xwp66  p66  VSS cparasitic C=0.5f
xwn66  n66  VSS cparasitic C=0.5f
xwp67  p67  VSS cparasitic C=0.5f
xwn67  n67  VSS cparasitic C=0.5f
xwp68  p68  VSS cparasitic C=0.5f
xwn68  n68  VSS cparasitic C=0.5f
xwp69  p69  VSS cparasitic C=0.5f
xwn69  n69  VSS cparasitic C=0.5f
xwp70  p70  VSS cparasitic C=0.5f
xwn70  n70  VSS cparasitic C=0.5f
xwp71  p71  VSS cparasitic C=0.5f
xwn71  n71  VSS cparasitic C=0.5f
xwp72  p72  VSS cparasitic C=0.5f
xwn72  n72  VSS cparasitic C=0.5f
xwp73  p73  VSS cparasitic C=0.5f
xwn73  n73  VSS cparasitic C=0.5f

.ends tdc_line
