* charge_counter: charge-transfer analog counter, sizes from sizing/<kit>.toml
.subckt charge_counter RST_INC Q CNT TX RST_INT V_GAIN CAS SEL COL VDD VSS

* reset and select polarities
XMRIN RST_INC_B RST_INC VSS VSS {nfet} w={wn_logic} l={l_logic}
XMRIP RST_INC_B RST_INC VDD VDD {pfet} w={wp_logic} l={l_logic}
XMRTN RST_INT_B RST_INT VSS VSS {nfet} w={wn_logic} l={l_logic}
XMRTP RST_INT_B RST_INT VDD VDD {pfet} w={wp_logic} l={l_logic}
XMSIN SEL_B SEL VSS VSS {nfet} w={wn_logic} l={l_logic}
XMSIP SEL_B SEL VDD VDD {pfet} w={wp_logic} l={l_logic}

* QX = Q or RST_INT: every cycle of the frame reset counts, with INT held at VDD,
* so CASN starts the frame at its counting level
XMNQ QX_B Q VSS VSS {nfet} w={wn_logic} l={l_logic}
XMNR QX_B RST_INT VSS VSS {nfet} w={wn_logic} l={l_logic}
XMPQ QX_M Q VDD VDD {pfet} w={wp_nor} l={l_logic}
XMPR QX_B RST_INT QX_M VDD {pfet} w={wp_nor} l={l_logic}
XMXN QX QX_B VSS VSS {nfet} w={wn_logic} l={l_logic}
XMXP QX QX_B VDD VDD {pfet} w={wp_logic} l={l_logic}

* INC precharge and count pull-down
XMPRE INC RST_INC_B VDD VDD {pfet} w={w_pre} l={l_pre}
XMPDQ INC QX PD VSS {nfet} w={w_pd} l={l_pd}
XMPDC PD CNT V_GAIN VSS {nfet} w={w_pd} l={l_pd}

* TX and CAS gates, closed by QX, M_TX and cascode gates held at VSS otherwise
XMTGN TX QX GTX VSS {nfet} w={wn_tg} l={l_tg}
XMTGP TX QX_B GTX VDD {pfet} w={wp_tg} l={l_tg}
XMOFF GTX QX_B VSS VSS {nfet} w={w_off} l={l_off}
XMCGN CAS QX GCAS VSS {nfet} w={wn_tg} l={l_tg}
XMCGP CAS QX_B GCAS VDD {pfet} w={wp_tg} l={l_tg}
XMCOFF GCAS QX_B VSS VSS {nfet} w={w_off} l={l_off}

* transfer and cascode; the cascode conducts only during a counted transfer
XMTX CASN GTX INC VSS {nfet} w={w_tx} l={l_tx}
XMCAS INT GCAS CASN VSS {nfet} w={w_cas} l={l_cas}

* CASN holds its level between counts; this gate capacitance keeps the edges
* of CAS and TX from driving it below VSS
XMCC VDD CASN VDD VDD {pfet} w={w_cc} l={l_cc}

* INT reset to VDD
XMRST INT RST_INT_B VDD VDD {pfet} w={w_rst} l={l_rst}

* select gate to the column
XMSLN INT SEL COL VSS {nfet} w={wn_sel} l={l_sel}
XMSLP INT SEL_B COL VDD {pfet} w={wp_sel} l={l_sel}

* C_INC and C_INT, units of one MIM array
XCINC INC VSS {mim} w={c_inc_w} l={c_inc_l} m={c_inc_units}
XCINT INT VSS {mim} w={c_int_w} l={c_int_l} m={c_int_units}
.ends
