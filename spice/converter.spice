* rind-flash converter array

.subckt converter rail vss clk inp inn refp refn d0 d1 d2 d3

* ladder
xladder refp refn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss ladder

* comparators, tap k against tap 16-k
xcmp1 rail vss clk inp inn t1 t15 q1 comparator
xcmp2 rail vss clk inp inn t2 t14 q2 comparator
xcmp3 rail vss clk inp inn t3 t13 q3 comparator
xcmp4 rail vss clk inp inn t4 t12 q4 comparator
xcmp5 rail vss clk inp inn t5 t11 q5 comparator
xcmp6 rail vss clk inp inn t6 t10 q6 comparator
xcmp7 rail vss clk inp inn t7 t9 q7 comparator
xcmp8 rail vss clk inp inn t8 t8 q8 comparator
xcmp9 rail vss clk inp inn t9 t7 q9 comparator
xcmp10 rail vss clk inp inn t10 t6 q10 comparator
xcmp11 rail vss clk inp inn t11 t5 q11 comparator
xcmp12 rail vss clk inp inn t12 t4 q12 comparator
xcmp13 rail vss clk inp inn t13 t3 q13 comparator
xcmp14 rail vss clk inp inn t14 t2 q14 comparator
xcmp15 rail vss clk inp inn t15 t1 q15 comparator

* encoder and output register
xencoder rail vss clk q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 d0 d1 d2 d3 encoder

* wire loads, estimated
* Input lines run past 30 gates, 150 um of Metal2 each side.
xwinp inp vss cparasitic c=25f
xwinn inn vss cparasitic c=25f
* Each tap line reaches two comparators, about 60 um.
xwt1 t1 vss cparasitic c=8f
xwt2 t2 vss cparasitic c=8f
xwt3 t3 vss cparasitic c=8f
xwt4 t4 vss cparasitic c=8f
xwt5 t5 vss cparasitic c=8f
xwt6 t6 vss cparasitic c=8f
xwt7 t7 vss cparasitic c=8f
xwt8 t8 vss cparasitic c=8f
xwt9 t9 vss cparasitic c=8f
xwt10 t10 vss cparasitic c=8f
xwt11 t11 vss cparasitic c=8f
xwt12 t12 vss cparasitic c=8f
xwt13 t13 vss cparasitic c=8f
xwt14 t14 vss cparasitic c=8f
xwt15 t15 vss cparasitic c=8f
* Comparator clock spine, 300 um
xwclk clk vss cparasitic c=45f
* Decision lines to the encoder, 40 um each
xwq1 q1 vss cparasitic c=5f
xwq2 q2 vss cparasitic c=5f
xwq3 q3 vss cparasitic c=5f
xwq4 q4 vss cparasitic c=5f
xwq5 q5 vss cparasitic c=5f
xwq6 q6 vss cparasitic c=5f
xwq7 q7 vss cparasitic c=5f
xwq8 q8 vss cparasitic c=5f
xwq9 q9 vss cparasitic c=5f
xwq10 q10 vss cparasitic c=5f
xwq11 q11 vss cparasitic c=5f
xwq12 q12 vss cparasitic c=5f
xwq13 q13 vss cparasitic c=5f
xwq14 q14 vss cparasitic c=5f
xwq15 q15 vss cparasitic c=5f
.ends converter
