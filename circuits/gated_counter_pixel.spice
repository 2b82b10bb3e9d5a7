* gated_counter_pixel: window generator, photon sampler and charge counter, sizes from sizing/<kit>.toml
.subckt gated_counter_pixel SEG_OPEN SEG_CLOSE SPAD RST_INC CNT TX RST_INT V_GAIN CAS SEL COL VDD VSS

* window generator: each edge through two inverters, then WIN = OPEN and not CLOSE;
* the OPEN path ends in a transmission gate and the CLOSE path in a pull-down
XMOAN OB SEG_OPEN VSS VSS {nfet} w={wn_in} l={l_gate}
XMOAP OB SEG_OPEN VDD VDD {pfet} w={wp_in} l={l_gate}
XMCAN CB SEG_CLOSE VSS VSS {nfet} w={wn_in} l={l_gate}
XMCAP CB SEG_CLOSE VDD VDD {pfet} w={wp_in} l={l_gate}
XMOBN OD OB VSS VSS {nfet} w={wn_gate} l={l_gate}
XMOBP OD OB VDD VDD {pfet} w={wp_second} l={l_gate}
XMCBN CD CB VSS VSS {nfet} w={wn_gate} l={l_gate}
XMCBP CD CB VDD VDD {pfet} w={wp_second} l={l_gate}
XMWTN OD CB WIN VSS {nfet} w={wn_win} l={l_gate}
XMWTP OD CD WIN VDD {pfet} w={wp_win} l={l_gate}
XMWPD WIN CD VSS VSS {nfet} w={w_win_pd} l={l_gate}

* WIN delayed to meet the set pulse, so the decision falls on WIN's 50 % point
XMW1N WB WIN VSS VSS {nfet} w={wn_gate} l={l_match}
XMW1P WB WIN VDD VDD {pfet} w={wp_gate} l={l_match}
XMW2N WD WB VSS VSS {nfet} w={wn_match} l={l_gate}
XMW2P WD WB VDD VDD {pfet} w={wp_match} l={l_gate}

* set pulse P = SPAD and not SPAD three inverters later
XMS1N SB SPAD VSS VSS {nfet} w={wn_spad} l={l_gate}
XMS1P SB SPAD VDD VDD {pfet} w={wp_spad} l={l_gate}
XMD1N D1 SB VSS VSS {nfet} w={wn_delay} l={l_delay}
XMD1P D1 SB VDD VDD {pfet} w={wp_delay} l={l_delay}
XMD2N D2 D1 VSS VSS {nfet} w={wn_delay} l={l_delay}
XMD2P D2 D1 VDD VDD {pfet} w={wp_delay} l={l_delay}
XMD3N D3 D2 VSS VSS {nfet} w={wn_delay} l={l_delay}
XMD3P D3 D2 VDD VDD {pfet} w={wp_delay} l={l_delay}
XMPN1 P SB VSS VSS {nfet} w={wn_pulse} l={l_gate}
XMPN2 P D3 VSS VSS {nfet} w={wn_pulse} l={l_gate}
XMPP1 PM SB VDD VDD {pfet} w={wp_pulse} l={l_gate}
XMPP2 P D3 PM VDD {pfet} w={wp_pulse} l={l_gate}

* set stack, and the latch Q = NOR(QB, RST_INC) with QB kept by an inverter of Q; its long PMOS
* yields to the set stack, and its short NMOS holds QB low as soon as Q starts to rise
XMSTP QB P SM VSS {nfet} w={w_set} l={l_gate}
XMSTW SM WD VSS VSS {nfet} w={w_set} l={l_gate}
XMQN1 Q QB VSS VSS {nfet} w={wn_gate} l={l_gate}
XMQN2 Q RST_INC VSS VSS {nfet} w={wn_gate} l={l_gate}
XMQP1 QM QB VDD VDD {pfet} w={wp_latch} l={l_gate}
XMQP2 Q RST_INC QM VDD {pfet} w={wp_latch} l={l_gate}
XMKN QB Q VSS VSS {nfet} w={wn_gate} l={l_gate}
XMKP QB Q VDD VDD {pfet} w={wn_gate} l={l_keep}

* While RST_INT primes a frame, CNT sets the latch in every cycle, so that Q rises and
* falls as in a counted cycle and its kicks on CASN are part of every priming count
XMPSC QB CNT PS VSS {nfet} w={wn_gate} l={l_gate}
XMPSR PS RST_INT VSS VSS {nfet} w={wn_gate} l={l_gate}

Xcnt RST_INC Q CNT TX RST_INT V_GAIN CAS SEL COL VDD VSS charge_counter
.ends
