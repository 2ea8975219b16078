* Vernier time-to-digital converter
* Written by scripts/vernier_netlist.tcl; edit that script, not this file.

.subckt vernier VDD VSS START STOP CLK VBN TUNE_S TUNE_F T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62

* line biases and reset
xbias_slow VDD VSS VBN TUNE_S vbn_slow line_bias
xbias_fast VDD VSS VBN TUNE_F vbn_fast line_bias
xreset VDD VSS CLK end_slow end_fast arm line_reset

* Mid-scale pair: 4 mid-scale cells of eight steps each and one slow cell in the
* STOP path against 5 lead cells in the START path, all biased from the fast
* line, so the unstarved shares cancel. The nominal 33 steps read about 32,
* because a nine-unit cell's restoring inverter trips closer to mid-supply on its slower ramp.
xmid0 VDD VSS STOP mid0 midtap0 vbn_fast arm delay_cell_mid
xmid1 VDD VSS mid0 mid1 midtap1 vbn_fast arm delay_cell_mid
xmid2 VDD VSS mid1 mid2 midtap2 vbn_fast arm delay_cell_mid
xmid3 VDD VSS mid2 mid3 midtap3 vbn_fast arm delay_cell_mid
xmid4 VDD VSS mid3 mid4 midtap4 vbn_fast arm delay_cell_slow
xlead0 VDD VSS START lead0 leadtap0 vbn_fast arm delay_cell_lead
xlead1 VDD VSS lead0 lead1 leadtap1 vbn_fast arm delay_cell_lead
xlead2 VDD VSS lead1 lead2 leadtap2 vbn_fast arm delay_cell_lead
xlead3 VDD VSS lead2 lead3 leadtap3 vbn_fast arm delay_cell_lead
xlead4 VDD VSS lead3 lead4 leadtap4 vbn_fast arm delay_cell_lead

* slow line
xslow0 VDD VSS lead4 so0 ts0 vbn_slow arm delay_cell_slow
xslow1 VDD VSS so0 so1 ts1 vbn_slow arm delay_cell_slow
xslow2 VDD VSS so1 so2 ts2 vbn_slow arm delay_cell_slow
xslow3 VDD VSS so2 so3 ts3 vbn_slow arm delay_cell_slow
xslow4 VDD VSS so3 so4 ts4 vbn_slow arm delay_cell_slow
xslow5 VDD VSS so4 so5 ts5 vbn_slow arm delay_cell_slow
xslow6 VDD VSS so5 so6 ts6 vbn_slow arm delay_cell_slow
xslow7 VDD VSS so6 so7 ts7 vbn_slow arm delay_cell_slow
xslow8 VDD VSS so7 so8 ts8 vbn_slow arm delay_cell_slow
xslow9 VDD VSS so8 so9 ts9 vbn_slow arm delay_cell_slow
xslow10 VDD VSS so9 so10 ts10 vbn_slow arm delay_cell_slow
xslow11 VDD VSS so10 so11 ts11 vbn_slow arm delay_cell_slow
xslow12 VDD VSS so11 so12 ts12 vbn_slow arm delay_cell_slow
xslow13 VDD VSS so12 so13 ts13 vbn_slow arm delay_cell_slow
xslow14 VDD VSS so13 so14 ts14 vbn_slow arm delay_cell_slow
xslow15 VDD VSS so14 so15 ts15 vbn_slow arm delay_cell_slow
xslow16 VDD VSS so15 so16 ts16 vbn_slow arm delay_cell_slow
xslow17 VDD VSS so16 so17 ts17 vbn_slow arm delay_cell_slow
xslow18 VDD VSS so17 so18 ts18 vbn_slow arm delay_cell_slow
xslow19 VDD VSS so18 so19 ts19 vbn_slow arm delay_cell_slow
xslow20 VDD VSS so19 so20 ts20 vbn_slow arm delay_cell_slow
xslow21 VDD VSS so20 so21 ts21 vbn_slow arm delay_cell_slow
xslow22 VDD VSS so21 so22 ts22 vbn_slow arm delay_cell_slow
xslow23 VDD VSS so22 so23 ts23 vbn_slow arm delay_cell_slow
xslow24 VDD VSS so23 so24 ts24 vbn_slow arm delay_cell_slow
xslow25 VDD VSS so24 so25 ts25 vbn_slow arm delay_cell_slow
xslow26 VDD VSS so25 so26 ts26 vbn_slow arm delay_cell_slow
xslow27 VDD VSS so26 so27 ts27 vbn_slow arm delay_cell_slow
xslow28 VDD VSS so27 so28 ts28 vbn_slow arm delay_cell_slow
xslow29 VDD VSS so28 so29 ts29 vbn_slow arm delay_cell_slow
xslow30 VDD VSS so29 so30 ts30 vbn_slow arm delay_cell_slow
xslow31 VDD VSS so30 so31 ts31 vbn_slow arm delay_cell_slow
xslow32 VDD VSS so31 so32 ts32 vbn_slow arm delay_cell_slow
xslow33 VDD VSS so32 so33 ts33 vbn_slow arm delay_cell_slow
xslow34 VDD VSS so33 so34 ts34 vbn_slow arm delay_cell_slow
xslow35 VDD VSS so34 so35 ts35 vbn_slow arm delay_cell_slow
xslow36 VDD VSS so35 so36 ts36 vbn_slow arm delay_cell_slow
xslow37 VDD VSS so36 so37 ts37 vbn_slow arm delay_cell_slow
xslow38 VDD VSS so37 so38 ts38 vbn_slow arm delay_cell_slow
xslow39 VDD VSS so38 so39 ts39 vbn_slow arm delay_cell_slow
xslow40 VDD VSS so39 so40 ts40 vbn_slow arm delay_cell_slow
xslow41 VDD VSS so40 so41 ts41 vbn_slow arm delay_cell_slow
xslow42 VDD VSS so41 so42 ts42 vbn_slow arm delay_cell_slow
xslow43 VDD VSS so42 so43 ts43 vbn_slow arm delay_cell_slow
xslow44 VDD VSS so43 so44 ts44 vbn_slow arm delay_cell_slow
xslow45 VDD VSS so44 so45 ts45 vbn_slow arm delay_cell_slow
xslow46 VDD VSS so45 so46 ts46 vbn_slow arm delay_cell_slow
xslow47 VDD VSS so46 so47 ts47 vbn_slow arm delay_cell_slow
xslow48 VDD VSS so47 so48 ts48 vbn_slow arm delay_cell_slow
xslow49 VDD VSS so48 so49 ts49 vbn_slow arm delay_cell_slow
xslow50 VDD VSS so49 so50 ts50 vbn_slow arm delay_cell_slow
xslow51 VDD VSS so50 so51 ts51 vbn_slow arm delay_cell_slow
xslow52 VDD VSS so51 so52 ts52 vbn_slow arm delay_cell_slow
xslow53 VDD VSS so52 so53 ts53 vbn_slow arm delay_cell_slow
xslow54 VDD VSS so53 so54 ts54 vbn_slow arm delay_cell_slow
xslow55 VDD VSS so54 so55 ts55 vbn_slow arm delay_cell_slow
xslow56 VDD VSS so55 so56 ts56 vbn_slow arm delay_cell_slow
xslow57 VDD VSS so56 so57 ts57 vbn_slow arm delay_cell_slow
xslow58 VDD VSS so57 so58 ts58 vbn_slow arm delay_cell_slow
xslow59 VDD VSS so58 so59 ts59 vbn_slow arm delay_cell_slow
xslow60 VDD VSS so59 so60 ts60 vbn_slow arm delay_cell_slow
xslow61 VDD VSS so60 so61 ts61 vbn_slow arm delay_cell_slow
xslow62 VDD VSS so61 so62 ts62 vbn_slow arm delay_cell_slow

* fast line
xfast0 VDD VSS mid4 fo0 tf0 vbn_fast arm delay_cell
xfast1 VDD VSS fo0 fo1 tf1 vbn_fast arm delay_cell
xfast2 VDD VSS fo1 fo2 tf2 vbn_fast arm delay_cell
xfast3 VDD VSS fo2 fo3 tf3 vbn_fast arm delay_cell
xfast4 VDD VSS fo3 fo4 tf4 vbn_fast arm delay_cell
xfast5 VDD VSS fo4 fo5 tf5 vbn_fast arm delay_cell
xfast6 VDD VSS fo5 fo6 tf6 vbn_fast arm delay_cell
xfast7 VDD VSS fo6 fo7 tf7 vbn_fast arm delay_cell
xfast8 VDD VSS fo7 fo8 tf8 vbn_fast arm delay_cell
xfast9 VDD VSS fo8 fo9 tf9 vbn_fast arm delay_cell
xfast10 VDD VSS fo9 fo10 tf10 vbn_fast arm delay_cell
xfast11 VDD VSS fo10 fo11 tf11 vbn_fast arm delay_cell
xfast12 VDD VSS fo11 fo12 tf12 vbn_fast arm delay_cell
xfast13 VDD VSS fo12 fo13 tf13 vbn_fast arm delay_cell
xfast14 VDD VSS fo13 fo14 tf14 vbn_fast arm delay_cell
xfast15 VDD VSS fo14 fo15 tf15 vbn_fast arm delay_cell
xfast16 VDD VSS fo15 fo16 tf16 vbn_fast arm delay_cell
xfast17 VDD VSS fo16 fo17 tf17 vbn_fast arm delay_cell
xfast18 VDD VSS fo17 fo18 tf18 vbn_fast arm delay_cell
xfast19 VDD VSS fo18 fo19 tf19 vbn_fast arm delay_cell
xfast20 VDD VSS fo19 fo20 tf20 vbn_fast arm delay_cell
xfast21 VDD VSS fo20 fo21 tf21 vbn_fast arm delay_cell
xfast22 VDD VSS fo21 fo22 tf22 vbn_fast arm delay_cell
xfast23 VDD VSS fo22 fo23 tf23 vbn_fast arm delay_cell
xfast24 VDD VSS fo23 fo24 tf24 vbn_fast arm delay_cell
xfast25 VDD VSS fo24 fo25 tf25 vbn_fast arm delay_cell
xfast26 VDD VSS fo25 fo26 tf26 vbn_fast arm delay_cell
xfast27 VDD VSS fo26 fo27 tf27 vbn_fast arm delay_cell
xfast28 VDD VSS fo27 fo28 tf28 vbn_fast arm delay_cell
xfast29 VDD VSS fo28 fo29 tf29 vbn_fast arm delay_cell
xfast30 VDD VSS fo29 fo30 tf30 vbn_fast arm delay_cell
xfast31 VDD VSS fo30 fo31 tf31 vbn_fast arm delay_cell
xfast32 VDD VSS fo31 fo32 tf32 vbn_fast arm delay_cell
xfast33 VDD VSS fo32 fo33 tf33 vbn_fast arm delay_cell
xfast34 VDD VSS fo33 fo34 tf34 vbn_fast arm delay_cell
xfast35 VDD VSS fo34 fo35 tf35 vbn_fast arm delay_cell
xfast36 VDD VSS fo35 fo36 tf36 vbn_fast arm delay_cell
xfast37 VDD VSS fo36 fo37 tf37 vbn_fast arm delay_cell
xfast38 VDD VSS fo37 fo38 tf38 vbn_fast arm delay_cell
xfast39 VDD VSS fo38 fo39 tf39 vbn_fast arm delay_cell
xfast40 VDD VSS fo39 fo40 tf40 vbn_fast arm delay_cell
xfast41 VDD VSS fo40 fo41 tf41 vbn_fast arm delay_cell
xfast42 VDD VSS fo41 fo42 tf42 vbn_fast arm delay_cell
xfast43 VDD VSS fo42 fo43 tf43 vbn_fast arm delay_cell
xfast44 VDD VSS fo43 fo44 tf44 vbn_fast arm delay_cell
xfast45 VDD VSS fo44 fo45 tf45 vbn_fast arm delay_cell
xfast46 VDD VSS fo45 fo46 tf46 vbn_fast arm delay_cell
xfast47 VDD VSS fo46 fo47 tf47 vbn_fast arm delay_cell
xfast48 VDD VSS fo47 fo48 tf48 vbn_fast arm delay_cell
xfast49 VDD VSS fo48 fo49 tf49 vbn_fast arm delay_cell
xfast50 VDD VSS fo49 fo50 tf50 vbn_fast arm delay_cell
xfast51 VDD VSS fo50 fo51 tf51 vbn_fast arm delay_cell
xfast52 VDD VSS fo51 fo52 tf52 vbn_fast arm delay_cell
xfast53 VDD VSS fo52 fo53 tf53 vbn_fast arm delay_cell
xfast54 VDD VSS fo53 fo54 tf54 vbn_fast arm delay_cell
xfast55 VDD VSS fo54 fo55 tf55 vbn_fast arm delay_cell
xfast56 VDD VSS fo55 fo56 tf56 vbn_fast arm delay_cell
xfast57 VDD VSS fo56 fo57 tf57 vbn_fast arm delay_cell
xfast58 VDD VSS fo57 fo58 tf58 vbn_fast arm delay_cell
xfast59 VDD VSS fo58 fo59 tf59 vbn_fast arm delay_cell
xfast60 VDD VSS fo59 fo60 tf60 vbn_fast arm delay_cell
xfast61 VDD VSS fo60 fo61 tf61 vbn_fast arm delay_cell
xfast62 VDD VSS fo61 fo62 tf62 vbn_fast arm delay_cell

* End cells: each gives the last stage its OUT load, and its TAP tells the reset that the line has fired.
xslow_end VDD VSS so62 so_end end_slow vbn_slow arm delay_cell_slow
xfast_end VDD VSS fo62 fo_end end_fast vbn_fast arm delay_cell

* detectors
xdet0 VDD VSS ts0 tf0 T0 qb0 phase_det
xdet1 VDD VSS ts1 tf1 T1 qb1 phase_det
xdet2 VDD VSS ts2 tf2 T2 qb2 phase_det
xdet3 VDD VSS ts3 tf3 T3 qb3 phase_det
xdet4 VDD VSS ts4 tf4 T4 qb4 phase_det
xdet5 VDD VSS ts5 tf5 T5 qb5 phase_det
xdet6 VDD VSS ts6 tf6 T6 qb6 phase_det
xdet7 VDD VSS ts7 tf7 T7 qb7 phase_det
xdet8 VDD VSS ts8 tf8 T8 qb8 phase_det
xdet9 VDD VSS ts9 tf9 T9 qb9 phase_det
xdet10 VDD VSS ts10 tf10 T10 qb10 phase_det
xdet11 VDD VSS ts11 tf11 T11 qb11 phase_det
xdet12 VDD VSS ts12 tf12 T12 qb12 phase_det
xdet13 VDD VSS ts13 tf13 T13 qb13 phase_det
xdet14 VDD VSS ts14 tf14 T14 qb14 phase_det
xdet15 VDD VSS ts15 tf15 T15 qb15 phase_det
xdet16 VDD VSS ts16 tf16 T16 qb16 phase_det
xdet17 VDD VSS ts17 tf17 T17 qb17 phase_det
xdet18 VDD VSS ts18 tf18 T18 qb18 phase_det
xdet19 VDD VSS ts19 tf19 T19 qb19 phase_det
xdet20 VDD VSS ts20 tf20 T20 qb20 phase_det
xdet21 VDD VSS ts21 tf21 T21 qb21 phase_det
xdet22 VDD VSS ts22 tf22 T22 qb22 phase_det
xdet23 VDD VSS ts23 tf23 T23 qb23 phase_det
xdet24 VDD VSS ts24 tf24 T24 qb24 phase_det
xdet25 VDD VSS ts25 tf25 T25 qb25 phase_det
xdet26 VDD VSS ts26 tf26 T26 qb26 phase_det
xdet27 VDD VSS ts27 tf27 T27 qb27 phase_det
xdet28 VDD VSS ts28 tf28 T28 qb28 phase_det
xdet29 VDD VSS ts29 tf29 T29 qb29 phase_det
xdet30 VDD VSS ts30 tf30 T30 qb30 phase_det
xdet31 VDD VSS ts31 tf31 T31 qb31 phase_det
xdet32 VDD VSS ts32 tf32 T32 qb32 phase_det
xdet33 VDD VSS ts33 tf33 T33 qb33 phase_det
xdet34 VDD VSS ts34 tf34 T34 qb34 phase_det
xdet35 VDD VSS ts35 tf35 T35 qb35 phase_det
xdet36 VDD VSS ts36 tf36 T36 qb36 phase_det
xdet37 VDD VSS ts37 tf37 T37 qb37 phase_det
xdet38 VDD VSS ts38 tf38 T38 qb38 phase_det
xdet39 VDD VSS ts39 tf39 T39 qb39 phase_det
xdet40 VDD VSS ts40 tf40 T40 qb40 phase_det
xdet41 VDD VSS ts41 tf41 T41 qb41 phase_det
xdet42 VDD VSS ts42 tf42 T42 qb42 phase_det
xdet43 VDD VSS ts43 tf43 T43 qb43 phase_det
xdet44 VDD VSS ts44 tf44 T44 qb44 phase_det
xdet45 VDD VSS ts45 tf45 T45 qb45 phase_det
xdet46 VDD VSS ts46 tf46 T46 qb46 phase_det
xdet47 VDD VSS ts47 tf47 T47 qb47 phase_det
xdet48 VDD VSS ts48 tf48 T48 qb48 phase_det
xdet49 VDD VSS ts49 tf49 T49 qb49 phase_det
xdet50 VDD VSS ts50 tf50 T50 qb50 phase_det
xdet51 VDD VSS ts51 tf51 T51 qb51 phase_det
xdet52 VDD VSS ts52 tf52 T52 qb52 phase_det
xdet53 VDD VSS ts53 tf53 T53 qb53 phase_det
xdet54 VDD VSS ts54 tf54 T54 qb54 phase_det
xdet55 VDD VSS ts55 tf55 T55 qb55 phase_det
xdet56 VDD VSS ts56 tf56 T56 qb56 phase_det
xdet57 VDD VSS ts57 tf57 T57 qb57 phase_det
xdet58 VDD VSS ts58 tf58 T58 qb58 phase_det
xdet59 VDD VSS ts59 tf59 T59 qb59 phase_det
xdet60 VDD VSS ts60 tf60 T60 qb60 phase_det
xdet61 VDD VSS ts61 tf61 T61 qb61 phase_det
xdet62 VDD VSS ts62 tf62 T62 qb62 phase_det

.ends vernier
