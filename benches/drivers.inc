* Logic output drivers

* output buffers
* Every control reaches the analog through a kit buffer on transistors, so the
* blocks see real edges and drive. The buffers run from the logic supply.
XBUFSAMPLE a_sample 0 0 vddd vddd sample sky130_fd_sc_hd__buf_2
XBUFTE a_te 0 0 vddd vddd te sky130_fd_sc_hd__buf_2
XBUFSTROBE a_strobe 0 0 vddd vddd strobe sky130_fd_sc_hd__buf_2
XBUFPH8 a_ph8 0 0 vddd vddd ph8 sky130_fd_sc_hd__buf_2
XBUFPH7 a_ph7 0 0 vddd vddd ph7 sky130_fd_sc_hd__buf_2
XBUFPH6 a_ph6 0 0 vddd vddd ph6 sky130_fd_sc_hd__buf_2
XBUFPH5 a_ph5 0 0 vddd vddd ph5 sky130_fd_sc_hd__buf_2
XBUFPH4 a_ph4 0 0 vddd vddd ph4 sky130_fd_sc_hd__buf_2
XBUFPH3 a_ph3 0 0 vddd vddd ph3 sky130_fd_sc_hd__buf_2
XBUFPH2 a_ph2 0 0 vddd vddd ph2 sky130_fd_sc_hd__buf_2
XBUFPH1 a_ph1 0 0 vddd vddd ph1 sky130_fd_sc_hd__buf_2
XBUFPH0 a_ph0 0 0 vddd vddd ph0 sky130_fd_sc_hd__buf_2
XBUFPL8 a_pl8 0 0 vddd vddd pl8 sky130_fd_sc_hd__buf_2
XBUFPL7 a_pl7 0 0 vddd vddd pl7 sky130_fd_sc_hd__buf_2
XBUFPL6 a_pl6 0 0 vddd vddd pl6 sky130_fd_sc_hd__buf_2
XBUFPL5 a_pl5 0 0 vddd vddd pl5 sky130_fd_sc_hd__buf_2
XBUFPL4 a_pl4 0 0 vddd vddd pl4 sky130_fd_sc_hd__buf_2
XBUFPL3 a_pl3 0 0 vddd vddd pl3 sky130_fd_sc_hd__buf_2
XBUFPL2 a_pl2 0 0 vddd vddd pl2 sky130_fd_sc_hd__buf_2
XBUFPL1 a_pl1 0 0 vddd vddd pl1 sky130_fd_sc_hd__buf_2
XBUFPL0 a_pl0 0 0 vddd vddd pl0 sky130_fd_sc_hd__buf_2
XBUFNH8 a_nh8 0 0 vddd vddd nh8 sky130_fd_sc_hd__buf_2
XBUFNH7 a_nh7 0 0 vddd vddd nh7 sky130_fd_sc_hd__buf_2
XBUFNH6 a_nh6 0 0 vddd vddd nh6 sky130_fd_sc_hd__buf_2
XBUFNH5 a_nh5 0 0 vddd vddd nh5 sky130_fd_sc_hd__buf_2
XBUFNH4 a_nh4 0 0 vddd vddd nh4 sky130_fd_sc_hd__buf_2
XBUFNH3 a_nh3 0 0 vddd vddd nh3 sky130_fd_sc_hd__buf_2
XBUFNH2 a_nh2 0 0 vddd vddd nh2 sky130_fd_sc_hd__buf_2
XBUFNH1 a_nh1 0 0 vddd vddd nh1 sky130_fd_sc_hd__buf_2
XBUFNH0 a_nh0 0 0 vddd vddd nh0 sky130_fd_sc_hd__buf_2
XBUFNL8 a_nl8 0 0 vddd vddd nl8 sky130_fd_sc_hd__buf_2
XBUFNL7 a_nl7 0 0 vddd vddd nl7 sky130_fd_sc_hd__buf_2
XBUFNL6 a_nl6 0 0 vddd vddd nl6 sky130_fd_sc_hd__buf_2
XBUFNL5 a_nl5 0 0 vddd vddd nl5 sky130_fd_sc_hd__buf_2
XBUFNL4 a_nl4 0 0 vddd vddd nl4 sky130_fd_sc_hd__buf_2
XBUFNL3 a_nl3 0 0 vddd vddd nl3 sky130_fd_sc_hd__buf_2
XBUFNL2 a_nl2 0 0 vddd vddd nl2 sky130_fd_sc_hd__buf_2
XBUFNL1 a_nl1 0 0 vddd vddd nl1 sky130_fd_sc_hd__buf_2
XBUFNL0 a_nl0 0 0 vddd vddd nl0 sky130_fd_sc_hd__buf_2
