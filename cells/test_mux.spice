* test mux

.subckt test_mux a_in b_in c_in a_out b_out c_out vp test_i test_o sel_a sel_b sel_c hold vddn vddl vss

* select decode at VDDL, hold = sel_a or sel_b or sel_c
* Minimum lv logic: the selects are static, so only leakage matters.
xp_any1 any1 sel_a vddl vddl sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xp_any2 any2 sel_b any1 vddl sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xp_any3 hold_b sel_c any2 vddl sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xn_any1 hold_b sel_a vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xn_any2 hold_b sel_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xn_any3 hold_b sel_c vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xp_hold hold hold_b vddl vddl sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xn_hold hold hold_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u

* select complements
xp_nsa sel_a_b sel_a vddl vddl sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xn_nsa sel_a_b sel_a vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xp_nsb sel_b_b sel_b vddl vddl sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xn_nsb sel_b_b sel_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xp_nsc sel_c_b sel_c vddl vddl sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xn_nsc sel_c_b sel_c vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u

* low-swing gate lines
* Each line is its select passed through two NMOS followers, about 0.97 V at fast, 0.88 V
* at tt and 0.77 V at slow. An on switch then tunnels 0.7 pA at fast instead of 5.3 pA at
* full VDDL, and still passes 0.3 uA with 10 mV across it at slow.
xf_on_hold_1 hold hold on_hold_1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xf_on_hold_2 hold on_hold_1 on_hold vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xf_on_hold_off_1 on_hold_1 hold_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xf_on_hold_off_2 on_hold hold_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xf_on_a_1 sel_a sel_a on_a_1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xf_on_a_2 sel_a on_a_1 on_a vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xf_on_a_off_1 on_a_1 sel_a_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xf_on_a_off_2 on_a sel_a_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xf_on_a_b_1 sel_a_b sel_a_b on_a_b_1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xf_on_a_b_2 sel_a_b on_a_b_1 on_a_b vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xf_on_a_b_off_1 on_a_b_1 sel_a vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xf_on_a_b_off_2 on_a_b sel_a vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xf_on_b_1 sel_b sel_b on_b_1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xf_on_b_2 sel_b on_b_1 on_b vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xf_on_b_off_1 on_b_1 sel_b_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xf_on_b_off_2 on_b sel_b_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xf_on_b_b_1 sel_b_b sel_b_b on_b_b_1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xf_on_b_b_2 sel_b_b on_b_b_1 on_b_b vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xf_on_b_b_off_1 on_b_b_1 sel_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xf_on_b_b_off_2 on_b_b sel_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xf_on_c_1 sel_c sel_c on_c_1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xf_on_c_2 sel_c on_c_1 on_c vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xf_on_c_off_1 on_c_1 sel_c_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xf_on_c_off_2 on_c sel_c_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xf_on_c_b_1 sel_c_b sel_c_b on_c_b_1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xf_on_c_b_2 sel_c_b on_c_b_1 on_c_b vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xf_on_c_b_off_1 on_c_b_1 sel_c vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xf_on_c_b_off_2 on_c_b sel_c vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u

* T-switches
* Each is two minimum NMOS in series on a low-swing line, with the middle node held at vddn
* while off. The outer NMOS then sees V_GS below zero and leaks toward vp or test_o, never
* out of them. Minimum NMOS because longer lv NMOS leak more (halo implants). The keepers
* are long PMOS on the full-swing selects that only supply leakage.

* vp to test_i
xt_vp_1 vp on_hold t_vp vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xt_vp_2 t_vp on_hold test_i vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xt_vp_k t_vp hold vddn vddn sg13_lv_pmos w=0.15u l=1u as=0.06p ad=0.06p ps=1.1u pd=1.1u

* array A to den_a and to test_o
* The test side's outer switch is three in series: from the middle node at vddn a single
* device leaked 28 pA into a silent a_in at fast, which the den port passed on.
xt_ad_1 a_in on_a_b t_ad vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xt_ad_2 t_ad on_a_b a_out vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xt_ad_k t_ad sel_a_b vddn vddn sg13_lv_pmos w=0.15u l=1u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xt_at_1a a_in on_a t_at_a vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xt_at_1b t_at_a on_a t_at_b vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xt_at_1c t_at_b on_a t_at vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xt_at_2 t_at on_a test_o vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xt_at_k t_at sel_a vddn vddn sg13_lv_pmos w=0.15u l=1u as=0.06p ad=0.06p ps=1.1u pd=1.1u

* array B
xt_bd_1 b_in on_b_b t_bd vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xt_bd_2 t_bd on_b_b b_out vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xt_bd_k t_bd sel_b_b vddn vddn sg13_lv_pmos w=0.15u l=1u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xt_bt_1a b_in on_b t_bt_a vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xt_bt_1b t_bt_a on_b t_bt_b vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xt_bt_1c t_bt_b on_b t_bt vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xt_bt_2 t_bt on_b test_o vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xt_bt_k t_bt sel_b vddn vddn sg13_lv_pmos w=0.15u l=1u as=0.06p ad=0.06p ps=1.1u pd=1.1u

* array C
xt_cd_1 c_in on_c_b t_cd vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xt_cd_2 t_cd on_c_b c_out vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xt_cd_k t_cd sel_c_b vddn vddn sg13_lv_pmos w=0.15u l=1u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xt_ct_1a c_in on_c t_ct_a vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xt_ct_1b t_ct_a on_c t_ct_b vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xt_ct_1c t_ct_b on_c t_ct vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xt_ct_2 t_ct on_c test_o vss sg13_lv_nmos w=0.15u l=0.13u as=0.06p ad=0.06p ps=1.1u pd=1.1u
xt_ct_k t_ct sel_c vddn vddn sg13_lv_pmos w=0.15u l=1u as=0.06p ad=0.06p ps=1.1u pd=1.1u

* estimated wire loads
cw_vp vp vss 2f
cw_test_i test_i vss 3f
cw_test_o test_o vss 3f
cw_hold hold vss 3f
cw_a a_in vss 1f
cw_b b_in vss 1f
cw_c c_in vss 1f
cw_on_hold on_hold vss 0.5f
cw_on_a on_a vss 0.5f
cw_on_a_b on_a_b vss 0.5f
cw_on_b on_b vss 0.5f
cw_on_b_b on_b_b vss 0.5f
cw_on_c on_c vss 0.5f
cw_on_c_b on_c_b vss 0.5f

.ends test_mux
