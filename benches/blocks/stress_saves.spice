* stress_saves: node voltages at every MOS terminal of seine_drive and each device's threshold
* Typed out by python3 -m seine_drive.stress --write-saves. Regenerate it after a netlist change.
.control
save v(inp)
save v(t0)
save v(t1)
save v(t2)
save v(t3)
save v(t4)
save v(vdd)
save v(xdut.drive)
save v(xdut.fb)
save v(xdut.fold_a)
save v(xdut.fold_b)
save v(xdut.ib_core_n)
save v(xdut.ib_core_p)
save v(xdut.ib_input)
save v(xdut.ib_trim)
save v(xdut.xbias.kick)
save v(xdut.xbias.pull)
save v(xdut.xbias.ref_gate_n)
save v(xdut.xbias.ref_gate_p)
save v(xdut.xbias.ref_res)
save v(xdut.xcore.dl)
save v(xdut.xcore.gn)
save v(xdut.xcore.gp)
save v(xdut.xcore.rn)
save v(xdut.xcore.rp)
save v(xdut.xcore.sl)
save v(xdut.xcore.sn)
save v(xdut.xcore.sp)
save v(xdut.xcore.sr)
save v(xdut.xcore.vab_n)
save v(xdut.xcore.vab_p)
save v(xdut.xcore.vcn)
save v(xdut.xcore.vcp)
save v(xdut.xinput.tail)
save v(xdut.xtrim.cs0)
save v(xdut.xtrim.cs1)
save v(xdut.xtrim.cs2)
save v(xdut.xtrim.cs3)
save v(xdut.xtrim.cs4)
save v(xdut.xtrim.csf)
save v(xdut.xtrim.ga0)
save v(xdut.xtrim.ga1)
save v(xdut.xtrim.ga2)
save v(xdut.xtrim.ga3)
save v(xdut.xtrim.ga4)
save v(xdut.xtrim.gb0)
save v(xdut.xtrim.gb1)
save v(xdut.xtrim.gb2)
save v(xdut.xtrim.gb3)
save v(xdut.xtrim.gb4)
save v(xdut.xtrim.nref)
save v(xdut.xtrim.pu4)
save v(xdut.xtrim.rmid)
save v(xdut.xtrim.sa)
save v(xdut.xtrim.sb)
save v(xdut.xtrim.t0)
save v(xdut.xtrim.t1)
save v(xdut.xtrim.t2)
save v(xdut.xtrim.t3)
save v(xdut.xtrim.t4)
save v(xdut.xtrim.vlo)
save @n.xdut.xbias.xmp1.nsg13_hv_pmos[vth]
save @n.xdut.xbias.xmp2.nsg13_hv_pmos[vth]
save @n.xdut.xbias.xmn1.nsg13_hv_nmos[vth]
save @n.xdut.xbias.xmn2.nsg13_hv_nmos[vth]
save @n.xdut.xbias.xmsu.nsg13_hv_nmos[vth]
save @n.xdut.xbias.xmsd.nsg13_hv_nmos[vth]
save @n.xdut.xbias.xmsk.nsg13_hv_pmos[vth]
save @n.xdut.xbias.xmpu1.nsg13_hv_pmos[vth]
save @n.xdut.xbias.xmpu2.nsg13_hv_pmos[vth]
save @n.xdut.xbias.xmoi.nsg13_hv_nmos[vth]
save @n.xdut.xbias.xmocp.nsg13_hv_nmos[vth]
save @n.xdut.xbias.xmot.nsg13_hv_nmos[vth]
save @n.xdut.xbias.xmocn.nsg13_hv_pmos[vth]
save @n.xdut.xinput.xmtd.nsg13_hv_pmos[vth]
save @n.xdut.xinput.xmt1.nsg13_hv_pmos[vth]
save @n.xdut.xinput.xmt2.nsg13_hv_pmos[vth]
save @n.xdut.xinput.xmt3.nsg13_hv_pmos[vth]
save @n.xdut.xinput.xmt4.nsg13_hv_pmos[vth]
save @n.xdut.xinput.xmi_p.nsg13_hv_pmos[vth]
save @n.xdut.xinput.xmi_n.nsg13_hv_pmos[vth]
save @n.xdut.xcore.xmnb.nsg13_hv_nmos[vth]
save @n.xdut.xcore.xmpb.nsg13_hv_pmos[vth]
save @n.xdut.xcore.xmn1.nsg13_hv_nmos[vth]
save @n.xdut.xcore.xmn2.nsg13_hv_nmos[vth]
save @n.xdut.xcore.xmn5.nsg13_hv_nmos[vth]
save @n.xdut.xcore.xmn6.nsg13_hv_nmos[vth]
save @n.xdut.xcore.xmp3.nsg13_hv_pmos[vth]
save @n.xdut.xcore.xmp4.nsg13_hv_pmos[vth]
save @n.xdut.xcore.xmp5.nsg13_hv_pmos[vth]
save @n.xdut.xcore.xmp6.nsg13_hv_pmos[vth]
save @n.xdut.xcore.xmpcn.nsg13_hv_pmos[vth]
save @n.xdut.xcore.xmrn2.nsg13_hv_nmos[vth]
save @n.xdut.xcore.xmrn1.nsg13_hv_nmos[vth]
save @n.xdut.xcore.xmncp.nsg13_hv_nmos[vth]
save @n.xdut.xcore.xmrp2.nsg13_hv_pmos[vth]
save @n.xdut.xcore.xmrp1.nsg13_hv_pmos[vth]
save @n.xdut.xcore.xmab_p.nsg13_hv_pmos[vth]
save @n.xdut.xcore.xmab_n.nsg13_hv_nmos[vth]
save @n.xdut.xcore.xmsp1.nsg13_hv_pmos[vth]
save @n.xdut.xcore.xmsp2.nsg13_hv_pmos[vth]
save @n.xdut.xcore.xmspi.nsg13_hv_nmos[vth]
save @n.xdut.xcore.xmsn1.nsg13_hv_nmos[vth]
save @n.xdut.xcore.xmsn2.nsg13_hv_nmos[vth]
save @n.xdut.xcore.xmsni.nsg13_hv_pmos[vth]
save @n.xdut.xcore.xmpo.nsg13_hv_pmos[vth]
save @n.xdut.xcore.xmno.nsg13_hv_nmos[vth]
save @n.xdut.xcore.xdpo1.nsg13_hv_pmos[vth]
save @n.xdut.xcore.xdpo2.nsg13_hv_pmos[vth]
save @n.xdut.xcore.xdno1.nsg13_hv_nmos[vth]
save @n.xdut.xcore.xdno2.nsg13_hv_nmos[vth]
save @n.xdut.xtrim.xmref.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmrc.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmrd.nsg13_hv_nmos[vth]
save @n.xdut.xtrim.xmrs.nsg13_hv_nmos[vth]
save @n.xdut.xtrim.xmrp1.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmrp2.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmpin4.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmkeep4.nsg13_hv_nmos[vth]
save @n.xdut.xtrim.xmi1p4.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmi1n4.nsg13_hv_nmos[vth]
save @n.xdut.xtrim.xmi2p4.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmi2n4.nsg13_hv_nmos[vth]
save @n.xdut.xtrim.xmsa4.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmsb4.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmpu4.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmpc4.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmu4_01.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmu4_02.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmu4_03.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmu4_04.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmu4_05.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmu4_06.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmu4_07.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmu4_08.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmu4_09.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmu4_10.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmu4_11.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmu4_12.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmu4_13.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmu4_14.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmu4_15.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmu4_16.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmpin3.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmkeep3.nsg13_hv_nmos[vth]
save @n.xdut.xtrim.xmi1p3.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmi1n3.nsg13_hv_nmos[vth]
save @n.xdut.xtrim.xmi2p3.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmi2n3.nsg13_hv_nmos[vth]
save @n.xdut.xtrim.xmsa3.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmsb3.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmpd3.nsg13_hv_nmos[vth]
save @n.xdut.xtrim.xmu3_1.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmu3_2.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmu3_3.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmu3_4.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmu3_5.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmu3_6.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmu3_7.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmu3_8.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmpin2.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmkeep2.nsg13_hv_nmos[vth]
save @n.xdut.xtrim.xmi1p2.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmi1n2.nsg13_hv_nmos[vth]
save @n.xdut.xtrim.xmi2p2.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmi2n2.nsg13_hv_nmos[vth]
save @n.xdut.xtrim.xmsa2.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmsb2.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmpd2.nsg13_hv_nmos[vth]
save @n.xdut.xtrim.xmu2_1.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmu2_2.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmu2_3.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmu2_4.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmpin1.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmkeep1.nsg13_hv_nmos[vth]
save @n.xdut.xtrim.xmi1p1.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmi1n1.nsg13_hv_nmos[vth]
save @n.xdut.xtrim.xmi2p1.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmi2n1.nsg13_hv_nmos[vth]
save @n.xdut.xtrim.xmsa1.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmsb1.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmpd1.nsg13_hv_nmos[vth]
save @n.xdut.xtrim.xmu1_1.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmu1_2.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmpin0.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmkeep0.nsg13_hv_nmos[vth]
save @n.xdut.xtrim.xmi1p0.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmi1n0.nsg13_hv_nmos[vth]
save @n.xdut.xtrim.xmi2p0.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmi2n0.nsg13_hv_nmos[vth]
save @n.xdut.xtrim.xmsa0.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmsb0.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmpd0.nsg13_hv_nmos[vth]
save @n.xdut.xtrim.xmu0_1.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmuf.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmsf.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmca.nsg13_hv_pmos[vth]
save @n.xdut.xtrim.xmcb.nsg13_hv_pmos[vth]
.endc
