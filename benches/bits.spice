* strap_analog's DAC bits from sources vb7 .. vb0 (0 V here; the including deck sets each to its
* code's logic level with alter), each through a gate's resistance (2 kOhm) into its level shifter
vb7 d7_s 0 0
vb6 d6_s 0 0
vb5 d5_s 0 0
vb4 d4_s 0 0
vb3 d3_s 0 0
vb2 d2_s 0 0
vb1 d1_s 0 0
vb0 d0_s 0 0
rb7 d7_s d7 2k
rb6 d6_s d6 2k
rb5 d5_s d5 2k
rb4 d4_s d4 2k
rb3 d3_s d3 2k
rb2 d2_s d2 2k
rb1 d1_s d1 2k
rb0 d0_s d0 2k
