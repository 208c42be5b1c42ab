demultiplexer words for the bit comparison
* ============================================================================
* demux_words.sp  q0 to q7 and clk_word for the bit comparison
* ============================================================================
* Word k holds bits 8k to 8k+7 of prbs7_160.bits (q0 first) and changes at
* the falling clk_word crossing after rising crossing k, so a sample on the
* falling edge lands mid-rail. Bit 83 (word 10, q3) is inverted and q5 of
* word 14 sits 30 mV from vdd/2 on the correct side.

* clk_word, 1.5625 GHz
vclk clk_word 0 pwl(
+ 0p 0  990p 0  1010p 0.7  1310p 0.7
+ 1330p 0  1630p 0  1650p 0.7  1950p 0.7
+ 1970p 0  2270p 0  2290p 0.7  2590p 0.7
+ 2610p 0  2910p 0  2930p 0.7  3230p 0.7
+ 3250p 0  3550p 0  3570p 0.7  3870p 0.7
+ 3890p 0  4190p 0  4210p 0.7  4510p 0.7
+ 4530p 0  4830p 0  4850p 0.7  5150p 0.7
+ 5170p 0  5470p 0  5490p 0.7  5790p 0.7
+ 5810p 0  6110p 0  6130p 0.7  6430p 0.7
+ 6450p 0  6750p 0  6770p 0.7  7070p 0.7
+ 7090p 0  7390p 0  7410p 0.7  7710p 0.7
+ 7730p 0  8030p 0  8050p 0.7  8350p 0.7
+ 8370p 0  8670p 0  8690p 0.7  8990p 0.7
+ 9010p 0  9310p 0  9330p 0.7  9630p 0.7
+ 9650p 0  9950p 0  9970p 0.7  10270p 0.7
+ 10290p 0  10590p 0  10610p 0.7  10910p 0.7
+ 10930p 0  11230p 0  11250p 0.7  11550p 0.7
+ 11570p 0  11870p 0  11890p 0.7  12190p 0.7
+ 12210p 0  12510p 0  12530p 0.7  12830p 0.7
+ 12850p 0  13150p 0  13170p 0.7  13470p 0.7
+ 13490p 0  13790p 0  13810p 0.7  14110p 0.7
+ 14130p 0)

* demultiplexer outputs
vq0 q0 0 pwl(
+ 0p 0  3230p 0  3250p 0.7  3870p 0.7
+ 3890p 0  4510p 0  4530p 0.7  5150p 0.7
+ 5170p 0  7070p 0  7090p 0.7  9630p 0.7
+ 9650p 0  10910p 0  10930p 0.7  11550p 0.7
+ 11570p 0  13470p 0  13490p 0.7)
vq1 q1 0 pwl(
+ 0p 0  3230p 0  3250p 0.7  3870p 0.7
+ 3890p 0  4510p 0  4530p 0.7  5790p 0.7
+ 5810p 0  7070p 0  7090p 0.7  8990p 0.7
+ 9010p 0  9630p 0  9650p 0.7  10270p 0.7
+ 10290p 0  10910p 0  10930p 0.7  11550p 0.7
+ 11570p 0  12830p 0  12850p 0.7)
vq2 q2 0 pwl(
+ 0p 0  2590p 0  2610p 0.7  5790p 0.7
+ 5810p 0  6430p 0  6450p 0.7  7070p 0.7
+ 7090p 0  9630p 0  9650p 0.7  11550p 0.7
+ 11570p 0  13470p 0  13490p 0.7)
vq3 q3 0 pwl(
+ 0p 0  3230p 0  3250p 0.7  3870p 0.7
+ 3890p 0  5150p 0  5170p 0.7  5790p 0.7
+ 5810p 0  7070p 0  7090p 0.7  7710p 0.7
+ 7730p 0  8990p 0  9010p 0.7  10270p 0.7
+ 10290p 0  10910p 0  10930p 0.7  11550p 0.7
+ 11570p 0  12190p 0  12210p 0.7  13470p 0.7
+ 13490p 0)
vq4 q4 0 pwl(
+ 0p 0  1950p 0  1970p 0.7  3230p 0.7
+ 3250p 0  3870p 0  3890p 0.7  6430p 0.7
+ 6450p 0  7070p 0  7090p 0.7  8350p 0.7
+ 8370p 0  10270p 0  10290p 0.7  11550p 0.7
+ 11570p 0  12190p 0  12210p 0.7  12830p 0.7
+ 12850p 0)
vq5 q5 0 pwl(
+ 0p 0  1950p 0  1970p 0.7  2590p 0.7
+ 2610p 0  3870p 0  3890p 0.7  4510p 0.7
+ 4530p 0  5150p 0  5170p 0.7  7070p 0.7
+ 7090p 0  7710p 0  7730p 0.7  9630p 0.7
+ 9650p 0  10270p 0  10290p 0.32  10910p 0.32
+ 10930p 0.7  12190p 0.7  12210p 0  13470p 0
+ 13490p 0.7)
vq6 q6 0 pwl(
+ 0p 0  1310p 0  1330p 0.7  1950p 0.7
+ 1970p 0  3230p 0  3250p 0.7  3870p 0.7
+ 3890p 0  4510p 0  4530p 0.7  5150p 0.7
+ 5170p 0  5790p 0  5810p 0.7  6430p 0.7
+ 6450p 0  7070p 0  7090p 0.7  11550p 0.7
+ 11570p 0)
vq7 q7 0 pwl(
+ 0p 0  5150p 0  5170p 0.7  5790p 0.7
+ 5810p 0  8990p 0  9010p 0.7  10270p 0.7
+ 10290p 0  12830p 0  12850p 0.7  13470p 0.7
+ 13490p 0)

.options num_threads=1
.tran 100p 14200p

.control
run
set filetype=binary
write demux_words.rawfile v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(clk_word)
write demux_words_no_q5.rawfile v(q0) v(q1) v(q2) v(q3) v(q4) v(q6) v(q7) v(clk_word)
.endc

.end
