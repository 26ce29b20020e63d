* alaquad_pll: the top of the Alaquad quadrature clock generator (not a listed cell: decks
* .include it after the cells). It wires the twelve leaf blocks of the architecture and adds
* the estimated wire loads of the nets between blocks. The logic (alaquad_ctrl) is not here:
* its outputs (EN, PD, PRESET, SETTLE, BAND, N, QTRIM, QHALF, ITRIM, ICP, QCLK) and inputs (HI, LO,
* QCMP) are ports.
*
* Ports:
*   REF_IN         50 MHz reference from the pad
*   EN             PFD enable (0 holds both flip-flops in reset: pump idle)
*   PD             bias power-down (1 = off)
*   PRESET         loop-filter preset to mid window (1 = on)
*   SETTLE         bypass of the V-to-I bias filter during start-up (1 = bypass)
*   BAND0..BAND2   oscillator band, binary
*   N0..N4         feedback ratio, binary (15 = 01111)
*   QTRIM0..QTRIM4 load trim of the Q-pair tap buffer, binary (mid code 10000; a higher code delays Q)
*   QHALF          half-unit load of the Q-pair tap buffer (on after the trim's final check)
*   ITRIM0..ITRIM4 load trim of the I-pair tap buffer, binary (mid code 10000): the other half of
*                  the trim, the logic's signed code k sets Q at about 16 + k/2 and I at 16 - k/2
*   ICP0..ICP2     charge-pump setting, binary, from the logic's fixed band-indexed table
*   QCLK           quadrature comparator clock (REF-derived, from the logic)
*   CLK_I CLK_IB CLK_Q CLK_QB  the four clock phases to the spine (150 fF each, outside)
*   REF FB         the PFD's inputs, brought out for test and for the loop bench's measurement
*   VCTRL          control voltage (analog test pin)
*   HI LO          VCTRL window flags, QCMP quadrature comparator decision (to the logic)
.subckt alaquad_pll REF_IN EN PD PRESET SETTLE BAND0 BAND1 BAND2 N0 N1 N2 N3 N4
+ QTRIM0 QTRIM1 QTRIM2 QTRIM3 QTRIM4 QHALF ITRIM0 ITRIM1 ITRIM2 ITRIM3 ITRIM4 ICP0 ICP1 ICP2 QCLK
+ CLK_I CLK_IB CLK_Q CLK_QB REF FB VCTRL HI LO QCMP
+ VDD VSS

xbias   PD NB PB VDD VSS bias
xrefbuf REF_IN REF VDD VSS refbuf
xpfd    EN REF FB UP UPB DN DNB VDD VSS pfd
xcp     UP UPB DN DNB VCTRL NB PB ICP0 ICP1 ICP2 VDD VSS cp
xlpf    VCTRL PRESET PD VDD VSS lpf
xvwin   VCTRL REF PD HI LO VDD VSS vwin
xvref   PD VBG VDD VSS vref
xv2i    VCTRL SETTLE PD VBG VP VPB NB VDD VSS v2i
xring   VP VPB BAND0 BAND1 BAND2 S1P S1N S2P S2N S3P S3N S4P S4N VDD VSS csa_ring

* Tap buffers. I (S1) and Q (S3) are the full buffer (chains, e sensor and corrector); the trim
* is split over their two identical banks (design review B3): Q takes QTRIM and QHALF, I takes
* ITRIM with its HALF tied off. S2 and S4 take tapbuf_tap, the same input network, chains, trim
* loads and cross inverters without the sensor and corrector (B2: nothing reads their e; about
* 0.9 mW each saved), their trim tied at mid code 10000 and HALF off, so that every ring stage
* sees the same load (the steering's ~0.5 fF on the input nodes aside).
xtbi  S1P S1N ITRIM0 ITRIM1 ITRIM2 ITRIM3 ITRIM4 VSS PD SETTLE CLK_I CLK_IB VDD VSS tapbuf
xtbq  S3P S3N QTRIM0 QTRIM1 QTRIM2 QTRIM3 QTRIM4 QHALF PD SETTLE CLK_Q CLK_QB VDD VSS tapbuf
xtb2  S2P S2N VSS VSS VSS VSS VDD VSS PD CK CKB VDD VSS tapbuf_tap
xtb4  S4P S4N VSS VSS VSS VSS VDD VSS PD CK4 CK4B VDD VSS tapbuf_tap

xdiv  CK PD N0 N1 N2 N3 N4 FB VDD VSS div
xqdet CLK_I CLK_IB CLK_Q CLK_QB VX VXB VDD VSS qdet
xqcmp VX VXB QCLK QCMP VDD VSS qcmp

* Estimated wire loads between blocks (plain capacitors, estimates until the layout exists).
* Ring stage outputs run a few tens of um to their tap buffer: about 3 fF each.
cw_s1p S1P VSS 3f
cw_s1n S1N VSS 3f
cw_s2p S2P VSS 3f
cw_s2n S2N VSS 3f
cw_s3p S3P VSS 3f
cw_s3n S3N VSS 3f
cw_s4p S4P VSS 3f
cw_s4n S4N VSS 3f
* Bias and control nets spanning the macro (about 100 um each): 10 fF.
cw_nb NB VSS 10f
cw_pb PB VSS 10f
cw_vp VP VSS 10f
cw_vpb VPB VSS 10f
* The pump output to the filter and V-to-I: about 50 um, 5 fF.
cw_vctrl VCTRL VSS 5f
* Short digital nets between neighbouring blocks: about 2 fF each.
cw_ref REF VSS 2f
cw_fb FB VSS 2f
cw_up UP VSS 2f
cw_upb UPB VSS 2f
cw_dn DN VSS 2f
cw_dnb DNB VSS 2f
* Divider clock from the S2 buffer: about 40 um, 4 fF.
cw_ck CK VSS 4f
* S2's complement and both S4 outputs carry a replica of the divider's clock load: its input
* stage as dummy gates (div's xck1 and xck2, the same inverters) and the same 4 fF of wire, so
* all four buffers are loaded alike within the S2/S4 pair.
xdl_ckb1  CKB   DCKB1  VDD VSS div_inv_s   $ dummy of div's xck1: the gates on CKB
xdl_ckb2  DCKB1 DCKB2  VDD VSS div_inv_l   $ dummy of div's xck2: xck1's load
xdl_ck41  CK4   DCK41  VDD VSS div_inv_s   $ dummy of div's xck1 on CK4
xdl_ck42  DCK41 DCK42  VDD VSS div_inv_l
xdl_ck4b1 CK4B  DCK4B1 VDD VSS div_inv_s   $ dummy of div's xck1 on CK4B
xdl_ck4b2 DCK4B1 DCK4B2 VDD VSS div_inv_l
cw_dckb2  DCKB2  VSS 4f   $ est. wire load, as div's cki
cw_dck42  DCK42  VSS 4f   $ est. wire load
cw_dck4b2 DCK4B2 VSS 4f   $ est. wire load
cw_ckb  CKB  VSS 4f
cw_ck4  CK4  VSS 4f
cw_ck4b CK4B VSS 4f
* Detector outputs to the comparator: 2 fF.
cw_vx VX VSS 2f
cw_vxb VXB VSS 2f
.ends alaquad_pll
