* ----------------------------------------------------------------------------
* comparator.spice  StrongARM comparator with SR latch
* ----------------------------------------------------------------------------
* Switching devices give I_D as their saturation current at full drive
* (|VGS| = |VDS| = 1.2 V, tt, 27 C), which puts IC near 100 for nmos and 88
* for pmos at L = 0.13 um. The StrongARM core gives the peak current of its
* edge at tt.

.subckt comparator inp inn phic rst bit bitb bitstream vdd vss

* ----------------------------------------------------------------------------
* Clock gating
* ----------------------------------------------------------------------------
* rst pulls enable low, so the core stays precharged and the latch sees no set.
xrst_p   rst_n    rst      vdd      vdd  sg13_lv_pmos w=0.5u  l=0.13u  ; IC=88  L=0.13 ID=106u
xrst_n   rst_n    rst      vss      vss  sg13_lv_nmos w=0.3u  l=0.13u  ; IC=101 L=0.13 ID=120u

xen_pa   enable_n phic     vdd      vdd  sg13_lv_pmos w=0.5u  l=0.13u  ; IC=88  L=0.13 ID=106u
xen_pb   enable_n rst_n    vdd      vdd  sg13_lv_pmos w=0.5u  l=0.13u  ; IC=88  L=0.13 ID=106u
xen_na   enable_n phic     en_s     vss  sg13_lv_nmos w=0.6u  l=0.13u  ; IC=101 L=0.13 ID=240u
xen_nb   en_s     rst_n    vss      vss  sg13_lv_nmos w=0.6u  l=0.13u  ; IC=101 L=0.13 ID=240u

xenb_p   enable   enable_n vdd      vdd  sg13_lv_pmos w=1.2u  l=0.13u  ; IC=88  L=0.13 ID=253u
xenb_n   enable   enable_n vss      vss  sg13_lv_nmos w=0.6u  l=0.13u  ; IC=101 L=0.13 ID=240u

* ----------------------------------------------------------------------------
* StrongARM core
* ----------------------------------------------------------------------------
xtail    tail     enable   vss      vss  sg13_lv_nmos w=0.5u  l=0.13u  ; IC=101 L=0.13 ID=200u, tail switch
xin_p    drain_p  inp      tail     vss  sg13_lv_nmos w=5.35u l=0.3u   ; IC=5   L=0.3  ID=60u, input pair
xin_n    drain_n  inn      tail     vss  sg13_lv_nmos w=5.35u l=0.3u   ; IC=5   L=0.3  ID=60u, input pair
xcross_np sa_p    sa_n     drain_p  vss  sg13_lv_nmos w=2.06u l=0.3u   ; IC=13  L=0.3  ID=60u
xcross_nn sa_n    sa_p     drain_n  vss  sg13_lv_nmos w=2.06u l=0.3u   ; IC=13  L=0.3  ID=60u
xcross_pp sa_p    sa_n     vdd      vdd  sg13_lv_pmos w=1.67u l=0.13u  ; IC=20  L=0.13 ID=80u
xcross_pn sa_n    sa_p     vdd      vdd  sg13_lv_pmos w=1.67u l=0.13u  ; IC=20  L=0.13 ID=80u

* precharge
xpre_op  sa_p     enable   vdd      vdd  sg13_lv_pmos w=0.5u  l=0.13u  ; IC=88  L=0.13 ID=106u
xpre_on  sa_n     enable   vdd      vdd  sg13_lv_pmos w=0.5u  l=0.13u  ; IC=88  L=0.13 ID=106u
xpre_dp  drain_p  enable   vdd      vdd  sg13_lv_pmos w=0.5u  l=0.13u  ; IC=88  L=0.13 ID=106u
xpre_dn  drain_n  enable   vdd      vdd  sg13_lv_pmos w=0.5u  l=0.13u  ; IC=88  L=0.13 ID=106u

* ----------------------------------------------------------------------------
* Isolation inverters
* ----------------------------------------------------------------------------
* Two inverters isolate the core from the latch. Driven directly, the latch
* loads sa_p and sa_n according to its held state and adds several mV of
* history-dependent offset.
xset_pa  set      sa_p     vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u  ; IC=88  L=0.13 ID=63u
xset_na  set      sa_p     vss      vss  sg13_lv_nmos w=0.3u  l=0.13u  ; IC=101 L=0.13 ID=120u
xset_pb  set_n    set      vdd      vdd  sg13_lv_pmos w=0.5u  l=0.13u  ; IC=88  L=0.13 ID=106u
xset_nb  set_n    set      vss      vss  sg13_lv_nmos w=0.3u  l=0.13u  ; IC=101 L=0.13 ID=120u

xrset_pa reset    sa_n     vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u  ; IC=88  L=0.13 ID=63u
xrset_na reset    sa_n     vss      vss  sg13_lv_nmos w=0.3u  l=0.13u  ; IC=101 L=0.13 ID=120u
xrset_pb reset_n  reset    vdd      vdd  sg13_lv_pmos w=0.5u  l=0.13u  ; IC=88  L=0.13 ID=106u
xrset_nb reset_n  reset    vss      vss  sg13_lv_nmos w=0.3u  l=0.13u  ; IC=101 L=0.13 ID=120u

* ----------------------------------------------------------------------------
* SR NAND latch
* ----------------------------------------------------------------------------
xq_pa    q        set_n    vdd      vdd  sg13_lv_pmos w=0.5u  l=0.13u  ; IC=88  L=0.13 ID=106u
xq_pb    q        q_n      vdd      vdd  sg13_lv_pmos w=0.5u  l=0.13u  ; IC=88  L=0.13 ID=106u
xq_na    q        set_n    q_s1     vss  sg13_lv_nmos w=0.6u  l=0.13u  ; IC=101 L=0.13 ID=240u
xq_nb    q_s1     q_n      vss      vss  sg13_lv_nmos w=0.6u  l=0.13u  ; IC=101 L=0.13 ID=240u

xqn_pa   q_n      reset_n  vdd      vdd  sg13_lv_pmos w=0.5u  l=0.13u  ; IC=88  L=0.13 ID=106u
xqn_pb   q_n      q        vdd      vdd  sg13_lv_pmos w=0.5u  l=0.13u  ; IC=88  L=0.13 ID=106u
xqn_pc   q_n      rst_n    vdd      vdd  sg13_lv_pmos w=0.5u  l=0.13u  ; IC=88  L=0.13 ID=106u
xqn_na   q_n      reset_n  qn_s1    vss  sg13_lv_nmos w=0.6u  l=0.13u  ; IC=101 L=0.13 ID=240u
xqn_nb   qn_s1    q        qn_s2    vss  sg13_lv_nmos w=0.6u  l=0.13u  ; IC=101 L=0.13 ID=240u
xqn_nc   qn_s2    rst_n    vss      vss  sg13_lv_nmos w=0.6u  l=0.13u  ; IC=101 L=0.13 ID=240u

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
xbit_pa  bit_mid  q        vdd      vdd  sg13_lv_pmos w=0.5u  l=0.13u  ; IC=88  L=0.13 ID=106u
xbit_na  bit_mid  q        vss      vss  sg13_lv_nmos w=0.3u  l=0.13u  ; IC=101 L=0.13 ID=120u
xbit_pb  bit      bit_mid  vdd      vdd  sg13_lv_pmos w=1.2u  l=0.13u  ; IC=88  L=0.13 ID=253u
xbit_nb  bit      bit_mid  vss      vss  sg13_lv_nmos w=0.6u  l=0.13u  ; IC=101 L=0.13 ID=240u

xbitb_pa bitb_mid q_n      vdd      vdd  sg13_lv_pmos w=0.5u  l=0.13u  ; IC=88  L=0.13 ID=106u
xbitb_na bitb_mid q_n      vss      vss  sg13_lv_nmos w=0.3u  l=0.13u  ; IC=101 L=0.13 ID=120u
xbitb_pb bitb     bitb_mid vdd      vdd  sg13_lv_pmos w=1.2u  l=0.13u  ; IC=88  L=0.13 ID=253u
xbitb_nb bitb     bitb_mid vss      vss  sg13_lv_nmos w=0.6u  l=0.13u  ; IC=101 L=0.13 ID=240u

xbs_pa   bs_mid   q        vdd      vdd  sg13_lv_pmos w=0.5u  l=0.13u  ; IC=88  L=0.13 ID=106u
xbs_na   bs_mid   q        vss      vss  sg13_lv_nmos w=0.3u  l=0.13u  ; IC=101 L=0.13 ID=120u
xbs_pb   bitstream bs_mid  vdd      vdd  sg13_lv_pmos w=2u    l=0.13u  ; IC=88  L=0.13 ID=422u
xbs_nb   bitstream bs_mid  vss      vss  sg13_lv_nmos w=1u    l=0.13u  ; IC=101 L=0.13 ID=400u

.ends comparator
