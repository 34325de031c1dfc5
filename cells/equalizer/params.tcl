# Equalizer sizes

# Unit nmos of every mirror, 100 uA at the reference's drain voltage
set eq_unit_w 4.5u
set eq_unit_l 0.25u

# Tail and mirror multiples of the unit
set eq_hp_tail_m 15
set eq_lp1_tail_m 5
set eq_lp2_a_m 1
set eq_lp2_b_m 1
set eq_lp2_tune_m 13

# Unit of the ITUNE mirror, its reference and its output
set eq_tune_w 2u
set eq_tune_l 0.5u

# Bias: drain shift of both references, VB drop
set eq_shift_w 0.5e-6
set eq_shift_l 5.0e-6
set eq_vb_w 1e-6
set eq_vb_l 4.0e-6

# High-pass passive network
set eq_r1_w 0.5e-6
set eq_r1_l 10e-6
set eq_c1_w 4.47e-6
set eq_r2_w 5e-6
set eq_r2_l 0.9e-6

# High-pass pair, two units a side
set eq_hp_nx 2

# Degeneration: Cs, fixed Rs, switched segments of 1, 2, 4, 8 and 16 units
set eq_cs_w 4.7e-6
set eq_rs_w 0.5e-6
set eq_rs0_l 3.0e-6
set eq_seg_l 5.0e-6
set eq_zsw_w 1u

# Low-pass stage 1 and its trim bank
set eq_lp_nx 4
set eq_rd_w 1e-6
set eq_rd_l 3.0e-6
set eq_rlp_w 2e-6
set eq_rlp_l 0.5e-6
set eq_trim_w 1.15e-6
set eq_psw_w 1u

# Summing loads
set eq_rl_w 4e-6
set eq_rl_l 1.08e-6
