* rangmc window: follower and output headroom of gm and gmbuf
*------------------------------------------------------------
* window.sp
* DC follower and output windows of gm and gmbuf
*------------------------------------------------------------

* supply and bias
vdd vdd 0 {vdd}
iref vdd iref 50u
xbias vdd 0 iref vcm vcmref vbns vbp vbn vcp vbsh bias

* differential drive, 0.4 V per side at the sweep ends
vdiff dm 0 dc 0
einp inp 0 vol='V(vcmref)+V(dm)/2'
einn inn 0 vol='V(vcmref)-V(dm)/2'

* gm with VTUNE = VDD into a resistive next-stage load
xgm vdd 0 inp inn gop gon vdd vcmref vbp vbn vcp vbsh gm
eref ref 0 vcmref 0 1
xlgp gop ref 0 rppd w=1u l=9u b=0 m=1
xlgn gon ref 0 rppd w=1u l=9u b=0 m=1

* gm output stack, outputs driven 0.40 V per side at the sweep ends
* The inputs sit at VCMREF and the outputs are driven only differentially,
* so the CMFB holds the common mode as it does in the filter.
xout vdd 0 vcmref vcmref oop oon vdd vcmref vbp vbn vcp vbsh gm
eod oop oon dm 0 1

* gmbuf output stack, driven the same way
xbout vdd 0 vcmref vcmref pop pon vcmref vbp vbn vcp vbsh gmbuf
ebd pop pon dm 0 1

* gmbuf into RL and 2 pF per side
xdut vdd 0 inp inn bop bon vcmref vbp vbn vcp vbsh gmbuf
xrl bop bon 0 rppd w=7u l=18.3u b=0 m=1
xclp bop 0 cap_cmim w=36.5u l=36.5u m=1
xcln bon 0 cap_cmim w=36.5u l=36.5u m=1

.options method=gear reltol=1e-4

.control
save @n.xgm.xm1p.nsg13_hv_pmos[vds] @n.xgm.xm1p.nsg13_hv_pmos[vdss]
save @n.xgm.xm1n.nsg13_hv_pmos[vds] @n.xgm.xm1n.nsg13_hv_pmos[vdss]
save @n.xgm.xm2p.nsg13_hv_pmos[vds] @n.xgm.xm2p.nsg13_hv_pmos[vdss]
save @n.xgm.xm2n.nsg13_hv_pmos[vds] @n.xgm.xm2n.nsg13_hv_pmos[vdss]
save @n.xdut.xm1p.nsg13_hv_pmos[vds] @n.xdut.xm1p.nsg13_hv_pmos[vdss]
save @n.xdut.xm1n.nsg13_hv_pmos[vds] @n.xdut.xm1n.nsg13_hv_pmos[vdss]
save @n.xdut.xm2p.nsg13_hv_pmos[vds] @n.xdut.xm2p.nsg13_hv_pmos[vdss]
save @n.xdut.xm2n.nsg13_hv_pmos[vds] @n.xdut.xm2n.nsg13_hv_pmos[vdss]
save @n.xgm.xmtp.nsg13_hv_pmos[vds] @n.xgm.xmtp.nsg13_hv_pmos[vdss]
save @n.xgm.xmtn.nsg13_hv_pmos[vds] @n.xgm.xmtn.nsg13_hv_pmos[vdss]
save @n.xgm.xmsp.nsg13_hv_nmos[vds] @n.xgm.xmsp.nsg13_hv_nmos[vdss]
save @n.xgm.xmsn.nsg13_hv_nmos[vds] @n.xgm.xmsn.nsg13_hv_nmos[vdss]
save @n.xgm.xmbp.nsg13_hv_nmos[vds] @n.xgm.xmbp.nsg13_hv_nmos[vdss]
save @n.xgm.xmbn.nsg13_hv_nmos[vds] @n.xgm.xmbn.nsg13_hv_nmos[vdss]
save @n.xdut.xmtp.nsg13_hv_pmos[vds] @n.xdut.xmtp.nsg13_hv_pmos[vdss]
save @n.xdut.xmtn.nsg13_hv_pmos[vds] @n.xdut.xmtn.nsg13_hv_pmos[vdss]
save @n.xdut.xmsp.nsg13_hv_nmos[vds] @n.xdut.xmsp.nsg13_hv_nmos[vdss]
save @n.xdut.xmsn.nsg13_hv_nmos[vds] @n.xdut.xmsn.nsg13_hv_nmos[vdss]
save @n.xdut.xmbp.nsg13_hv_nmos[vds] @n.xdut.xmbp.nsg13_hv_nmos[vdss]
save @n.xdut.xmbn.nsg13_hv_nmos[vds] @n.xdut.xmbn.nsg13_hv_nmos[vdss]
save @n.xout.xmncp.nsg13_hv_nmos[vds] @n.xout.xmncp.nsg13_hv_nmos[vdss]
save @n.xout.xmncn.nsg13_hv_nmos[vds] @n.xout.xmncn.nsg13_hv_nmos[vdss]
save @n.xout.xmsp.nsg13_hv_nmos[vds] @n.xout.xmsp.nsg13_hv_nmos[vdss]
save @n.xout.xmsn.nsg13_hv_nmos[vds] @n.xout.xmsn.nsg13_hv_nmos[vdss]
save @n.xout.xmfp.nsg13_hv_nmos[vds] @n.xout.xmfp.nsg13_hv_nmos[vdss]
save @n.xout.xmfn.nsg13_hv_nmos[vds] @n.xout.xmfn.nsg13_hv_nmos[vdss]
save @n.xout.xmc2p.nsg13_hv_pmos[vds] @n.xout.xmc2p.nsg13_hv_pmos[vdss]
save @n.xout.xmc2n.nsg13_hv_pmos[vds] @n.xout.xmc2n.nsg13_hv_pmos[vdss]
save @n.xout.xmcap.nsg13_hv_pmos[vds] @n.xout.xmcap.nsg13_hv_pmos[vdss]
save @n.xout.xmcan.nsg13_hv_pmos[vds] @n.xout.xmcan.nsg13_hv_pmos[vdss]
save @n.xbout.xmsp.nsg13_hv_nmos[vds] @n.xbout.xmsp.nsg13_hv_nmos[vdss]
save @n.xbout.xmsn.nsg13_hv_nmos[vds] @n.xbout.xmsn.nsg13_hv_nmos[vdss]
save @n.xbout.xmfp.nsg13_hv_nmos[vds] @n.xbout.xmfp.nsg13_hv_nmos[vdss]
save @n.xbout.xmfn.nsg13_hv_nmos[vds] @n.xbout.xmfn.nsg13_hv_nmos[vdss]
save @n.xbout.xmcap.nsg13_hv_pmos[vds] @n.xbout.xmcap.nsg13_hv_pmos[vdss]
save @n.xbout.xmcan.nsg13_hv_pmos[vds] @n.xbout.xmcan.nsg13_hv_pmos[vdss]
dc vdiff -0.8 0.8 0.02

* followers: least V_SD - V_SDsat over the sweep
let m_gm = vecmin(@n.xgm.xm1p.nsg13_hv_pmos[vds] - @n.xgm.xm1p.nsg13_hv_pmos[vdss])
let m_gm = min(m_gm, vecmin(@n.xgm.xm1n.nsg13_hv_pmos[vds] - @n.xgm.xm1n.nsg13_hv_pmos[vdss]))
let m_gm = min(m_gm, vecmin(@n.xgm.xm2p.nsg13_hv_pmos[vds] - @n.xgm.xm2p.nsg13_hv_pmos[vdss]))
let m_gm = min(m_gm, vecmin(@n.xgm.xm2n.nsg13_hv_pmos[vds] - @n.xgm.xm2n.nsg13_hv_pmos[vdss]))
let m_buf = vecmin(@n.xdut.xm1p.nsg13_hv_pmos[vds] - @n.xdut.xm1p.nsg13_hv_pmos[vdss])
let m_buf = min(m_buf, vecmin(@n.xdut.xm1n.nsg13_hv_pmos[vds] - @n.xdut.xm1n.nsg13_hv_pmos[vdss]))
let m_buf = min(m_buf, vecmin(@n.xdut.xm2p.nsg13_hv_pmos[vds] - @n.xdut.xm2p.nsg13_hv_pmos[vdss]))
let m_buf = min(m_buf, vecmin(@n.xdut.xm2n.nsg13_hv_pmos[vds] - @n.xdut.xm2n.nsg13_hv_pmos[vdss]))
let margin_gm_mv = 1000*m_gm
let margin_gmbuf_mv = 1000*m_buf

* current sources: top, follower sink and output sink
let s_gm = vecmin(@n.xgm.xmtp.nsg13_hv_pmos[vds] - @n.xgm.xmtp.nsg13_hv_pmos[vdss])
let s_gm = min(s_gm, vecmin(@n.xgm.xmtn.nsg13_hv_pmos[vds] - @n.xgm.xmtn.nsg13_hv_pmos[vdss]))
let s_gm = min(s_gm, vecmin(@n.xgm.xmsp.nsg13_hv_nmos[vds] - @n.xgm.xmsp.nsg13_hv_nmos[vdss]))
let s_gm = min(s_gm, vecmin(@n.xgm.xmsn.nsg13_hv_nmos[vds] - @n.xgm.xmsn.nsg13_hv_nmos[vdss]))
let s_gm = min(s_gm, vecmin(@n.xgm.xmbp.nsg13_hv_nmos[vds] - @n.xgm.xmbp.nsg13_hv_nmos[vdss]))
let s_gm = min(s_gm, vecmin(@n.xgm.xmbn.nsg13_hv_nmos[vds] - @n.xgm.xmbn.nsg13_hv_nmos[vdss]))
let s_buf = vecmin(@n.xdut.xmtp.nsg13_hv_pmos[vds] - @n.xdut.xmtp.nsg13_hv_pmos[vdss])
let s_buf = min(s_buf, vecmin(@n.xdut.xmtn.nsg13_hv_pmos[vds] - @n.xdut.xmtn.nsg13_hv_pmos[vdss]))
let s_buf = min(s_buf, vecmin(@n.xdut.xmsp.nsg13_hv_nmos[vds] - @n.xdut.xmsp.nsg13_hv_nmos[vdss]))
let s_buf = min(s_buf, vecmin(@n.xdut.xmsn.nsg13_hv_nmos[vds] - @n.xdut.xmsn.nsg13_hv_nmos[vdss]))
let s_buf = min(s_buf, vecmin(@n.xdut.xmbp.nsg13_hv_nmos[vds] - @n.xdut.xmbp.nsg13_hv_nmos[vdss]))
let s_buf = min(s_buf, vecmin(@n.xdut.xmbn.nsg13_hv_nmos[vds] - @n.xdut.xmbn.nsg13_hv_nmos[vdss]))
let sources_gm_mv = 1000*s_gm
let sources_gmbuf_mv = 1000*s_buf

* gm output stack: both cascodes, sink and CMFB slave
let o_gm = vecmin(@n.xout.xmncp.nsg13_hv_nmos[vds] - @n.xout.xmncp.nsg13_hv_nmos[vdss])
let o_gm = min(o_gm, vecmin(@n.xout.xmncn.nsg13_hv_nmos[vds] - @n.xout.xmncn.nsg13_hv_nmos[vdss]))
let o_gm = min(o_gm, vecmin(@n.xout.xmsp.nsg13_hv_nmos[vds] - @n.xout.xmsp.nsg13_hv_nmos[vdss]))
let o_gm = min(o_gm, vecmin(@n.xout.xmsn.nsg13_hv_nmos[vds] - @n.xout.xmsn.nsg13_hv_nmos[vdss]))
let o_gm = min(o_gm, vecmin(@n.xout.xmfp.nsg13_hv_nmos[vds] - @n.xout.xmfp.nsg13_hv_nmos[vdss]))
let o_gm = min(o_gm, vecmin(@n.xout.xmfn.nsg13_hv_nmos[vds] - @n.xout.xmfn.nsg13_hv_nmos[vdss]))
let o_gm = min(o_gm, vecmin(@n.xout.xmc2p.nsg13_hv_pmos[vds] - @n.xout.xmc2p.nsg13_hv_pmos[vdss]))
let o_gm = min(o_gm, vecmin(@n.xout.xmc2n.nsg13_hv_pmos[vds] - @n.xout.xmc2n.nsg13_hv_pmos[vdss]))
let o_gm = min(o_gm, vecmin(@n.xout.xmcap.nsg13_hv_pmos[vds] - @n.xout.xmcap.nsg13_hv_pmos[vdss]))
let o_gm = min(o_gm, vecmin(@n.xout.xmcan.nsg13_hv_pmos[vds] - @n.xout.xmcan.nsg13_hv_pmos[vdss]))
let output_gm_mv = 1000*o_gm

* gmbuf output stack: sink, CMFB slave and cascode
let o_buf = vecmin(@n.xbout.xmsp.nsg13_hv_nmos[vds] - @n.xbout.xmsp.nsg13_hv_nmos[vdss])
let o_buf = min(o_buf, vecmin(@n.xbout.xmsn.nsg13_hv_nmos[vds] - @n.xbout.xmsn.nsg13_hv_nmos[vdss]))
let o_buf = min(o_buf, vecmin(@n.xbout.xmfp.nsg13_hv_nmos[vds] - @n.xbout.xmfp.nsg13_hv_nmos[vdss]))
let o_buf = min(o_buf, vecmin(@n.xbout.xmfn.nsg13_hv_nmos[vds] - @n.xbout.xmfn.nsg13_hv_nmos[vdss]))
let o_buf = min(o_buf, vecmin(@n.xbout.xmcap.nsg13_hv_pmos[vds] - @n.xbout.xmcap.nsg13_hv_pmos[vdss]))
let o_buf = min(o_buf, vecmin(@n.xbout.xmcan.nsg13_hv_pmos[vds] - @n.xbout.xmcan.nsg13_hv_pmos[vdss]))
let output_gmbuf_mv = 1000*o_buf

* every source and cascode of each cell over both sweeps
let stack_gm_mv = min(sources_gm_mv, output_gm_mv)
let stack_gmbuf_mv = min(sources_gmbuf_mv, output_gmbuf_mv)

echo "margin_gm_mv = $&margin_gm_mv"
echo "margin_gmbuf_mv = $&margin_gmbuf_mv"
echo "sources_gm_mv = $&sources_gm_mv"
echo "sources_gmbuf_mv = $&sources_gmbuf_mv"
echo "output_gm_mv = $&output_gm_mv"
echo "output_gmbuf_mv = $&output_gmbuf_mv"
echo "stack_gm_mv = $&stack_gm_mv"
echo "stack_gmbuf_mv = $&stack_gmbuf_mv"
.endc
.end
