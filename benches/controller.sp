* Ginkgo controller through d_cosim

.subckt controller CLK RST_N COMP Q73 Q72 Q71 Q70 Q69 Q68 Q67 Q66 Q65 Q64 Q63 Q62 Q61 Q60 Q59 Q58
+ Q57 Q56 Q55 Q54 Q53 Q52 Q51 Q50 Q49 Q48 Q47 Q46 Q45 Q44 Q43 Q42
+ Q41 Q40 Q39 Q38 Q37 Q36 Q35 Q34 Q33 Q32 Q31 Q30 Q29 Q28 Q27 Q26
+ Q25 Q24 Q23 Q22 Q21 Q20 Q19 Q18 Q17 Q16 Q15 Q14 Q13 Q12 Q11 Q10
+ Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 VDDD VSS

* Input bridges, threshold at half of VDDD
ain [CLK RST_N COMP] [clk_line rst_n_line comp_line] ginkgo_in
.model ginkgo_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* Controller, model ginkgo_ctl defined by the deck
acontrol [clk_line rst_n_line comp_line] [line73 line72 line71 line70 line69 line68 line67 line66 line65 line64 line63 line62 line61 line60 line59 line58
+ line57 line56 line55 line54 line53 line52 line51 line50 line49 line48 line47 line46 line45 line44 line43 line42
+ line41 line40 line39 line38 line37 line36 line35 line34 line33 line32 line31 line30 line29 line28 line27 line26
+ line25 line24 line23 line22 line21 line20 line19 line18 line17 line16 line15 line14 line13 line12 line11 line10
+ line9 line8 line7 line6 line5 line4 line3 line2 line1 line0] ginkgo_ctl

* Output bridges with 100 ps edges, since the XSPICE default is 1 ns
aout [line73 line72 line71 line70 line69 line68 line67 line66 line65 line64 line63 line62 line61 line60 line59 line58
+ line57 line56 line55 line54 line53 line52 line51 line50 line49 line48 line47 line46 line45 line44 line43 line42
+ line41 line40 line39 line38 line37 line36 line35 line34 line33 line32 line31 line30 line29 line28 line27 line26
+ line25 line24 line23 line22 line21 line20 line19 line18 line17 line16 line15 line14 line13 line12 line11 line10
+ line9 line8 line7 line6 line5 line4 line3 line2 line1 line0]
+ [Q73 Q72 Q71 Q70 Q69 Q68 Q67 Q66 Q65 Q64 Q63 Q62 Q61 Q60 Q59 Q58
+ Q57 Q56 Q55 Q54 Q53 Q52 Q51 Q50 Q49 Q48 Q47 Q46 Q45 Q44 Q43 Q42
+ Q41 Q40 Q39 Q38 Q37 Q36 Q35 Q34 Q33 Q32 Q31 Q30 Q29 Q28 Q27 Q26
+ Q25 Q24 Q23 Q22 Q21 Q20 Q19 Q18 Q17 Q16 Q15 Q14 Q13 Q12 Q11 Q10
+ Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0] ginkgo_out
.model ginkgo_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p

.ends controller
