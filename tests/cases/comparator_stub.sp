* Comparator stand-in with a set trip point and history
* The decision is latched at each STROBE rise. Its threshold is the offset plus
* half the shift when the previous decision was 1, and less half the shift after 0,
* so a bisection after a +100 mV and a -100 mV trial must find a shift of exactly
* shift and trip points of offset + shift/2 and offset - shift/2. VALID rises
* valid_delay after STROBE, plus 60 ps of bridges, as the core's own does once the
* latch has decided, or never with novalid=1. IBIAS sinks about the current of the
* preamplifier's bias diode.
.subckt comparator INP INN TE STROBE IBIAS CMP VDDP VDD VSS params: offset=0 shift=0 stuck=0 valid_delay=1n novalid=0
BDECIDE decide VSS V = stuck > 0.5 ? -1 : V(INP) - V(INN) - offset - (V(CMP) > 0.9 ? shift/2 : -shift/2)
ADECIDE [decide] [decide_d] stub_decide
ASTROBE [STROBE] [strobe_d] stub_strobe
AFLOP decide_d strobe_d null null cmp_d null stub_flop
AOUT [cmp_d] [CMP] stub_out
ADELAY strobe_d valid_d stub_valid
AVALID [valid_d] [valid_a] stub_out
BVALID VALID VSS V = novalid > 0.5 ? 0 : V(valid_a)
RBIAS IBIAS VSS 1Meg
.model stub_decide adc_bridge in_low=0 in_high=0
.model stub_strobe adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
.model stub_valid d_buffer rise_delay={valid_delay} fall_delay=10p
.model stub_flop d_dff clk_delay=10p set_delay=10p reset_delay=10p
.model stub_out dac_bridge out_low=0 out_high=1.8 t_rise=0.1n t_fall=0.1n
.ends comparator
