* charge_counter: charge-transfer analog counter, sizes from sizing/<kit>.toml
.subckt charge_counter RST_INC Q CNT TX RST_INT V_GAIN V_CAS SEL COL VDD VSS

* reset and select polarities
XMRIN RST_INC_B RST_INC VSS VSS {nfet} w={wn_logic} l={l_logic}
XMRIP RST_INC_B RST_INC VDD VDD {pfet} w={wp_logic} l={l_logic}
XMQIN Q_B Q VSS VSS {nfet} w={wn_logic} l={l_logic}
XMQIP Q_B Q VDD VDD {pfet} w={wp_logic} l={l_logic}
XMRTN RST_INT_B RST_INT VSS VSS {nfet} w={wn_logic} l={l_logic}
XMRTP RST_INT_B RST_INT VDD VDD {pfet} w={wp_logic} l={l_logic}
XMSIN SEL_B SEL VSS VSS {nfet} w={wn_logic} l={l_logic}
XMSIP SEL_B SEL VDD VDD {pfet} w={wp_logic} l={l_logic}

* INC precharge and count pull-down
XMPRE INC RST_INC_B VDD VDD {pfet} w={w_pre} l={l_pre}
XMPDQ INC Q PD VSS {nfet} w={w_pd} l={l_pd}
XMPDC PD CNT V_GAIN VSS {nfet} w={w_pd} l={l_pd}

* TX gate, closed by Q, M_TX gate held at VSS otherwise
XMTGN TX Q GTX VSS {nfet} w={wn_tg} l={l_tg}
XMTGP TX Q_B GTX VDD {pfet} w={wp_tg} l={l_tg}
XMOFF GTX Q_B VSS VSS {nfet} w={w_off} l={l_off}

* transfer and cascode
XMTX CASN GTX INC VSS {nfet} w={w_tx} l={l_tx}
XMCAS INT V_CAS CASN VSS {nfet} w={w_cas} l={l_cas}

* INT reset to VDD
XMRST INT RST_INT_B VDD VDD {pfet} w={w_rst} l={l_rst}

* select gate to the column
XMSLN INT SEL COL VSS {nfet} w={wn_sel} l={l_sel}
XMSLP INT SEL_B COL VDD {pfet} w={wp_sel} l={l_sel}

* C_INC and C_INT, units of one MIM array
XCINC INC VSS {mim} w={c_inc_w} l={c_inc_l} m={c_inc_units}
XCINT INT VSS {mim} w={c_int_w} l={c_int_l} m={c_int_units}
.ends
