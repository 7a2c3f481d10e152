* noise_shares test blocks: the channel's four blocks, their devices numbered as Magic numbers an
* extracted block's, with wire capacitances. Beside each device: its group and its share in e (its
* density in noise_spectra.raw is that share x 1e-9 V/rtHz; with v_per_e = 1 uV/e over 1 MHz a
* density of 1e-9 V/rtHz is 1 e).
.subckt csa in cal x si rst rstb vbp vcasc blr_fast blr_fastb vdda vss
* q1: the input npn's two units (base on in), 50 e each: collector 40 e, base 30 e (shot on x7,
* flicker on x12)
X7 n1 in vss vss npn13g2 nx=1 selft=0
X12 n1 in vss vss npn13g2 nx=1 selft=0
* rf: four segments of 10 e between x and in, in any order and orientation, a wire on an inner net
X3 net_5_2 x vss rhigh l=38.5u w=0.5u
X9 net_5_2 net_7_1 vss rhigh l=38.5u w=0.5u
X4 net_9_3 net_7_1 vss rhigh l=38.5u w=0.5u
X5 in net_9_3 vss rhigh l=38.5u w=0.5u
Cw1 net_7_1 vss 1.2e-15
* rpz: two segments of 12 e between x and si, and the MIM between them (1 e)
X20 x net_11_4 vss rhigh l=38.5u w=0.5u
X21 net_11_4 si vss rhigh l=38.5u w=0.5u
X22 x si cap_cmim l=8.12u w=8.12u
* bias: the load bias's filter, two segments of 6 e between vbp and vbpf, bodies on vss
X30 vbp net_13_6 vss rhigh l=38.5u w=0.5u
X31 net_13_6 vbpf vss rhigh l=38.5u w=0.5u
X32 vdda vbpf cap_cmim l=18.15u w=18.15u
* bleed_load: the bleed (20 e) with a source degeneration to vdda (9 e); the load (12 e), its
* drain and source in the extraction's order
X40 n1 vbpf net_15_1 vdda sg13_hv_pmos w=200u l=1u
X41 vdda net_15_1 vss rppd w=1u l=10u
X42 vdda vbpf x vdda sg13_hv_pmos w=50u l=1u
* rest: the cascode (4 e, the largest of the rest), a decoupling MIM on vcasc (1 e)
X50 x vcasc n1 vss sg13_hv_nmos w=20u l=0.45u
X51 vcasc vss cap_cmim l=20u w=20u
* rest: three resistors on one net (1 e each) are no chain: none is Rf
X60 x net_17_2 vss rhigh l=38.5u w=0.5u
X61 net_17_2 in vss rhigh l=38.5u w=0.5u
X62 net_17_2 vss vss rhigh l=38.5u w=0.5u
.ends csa

.subckt shaper si sp sn nb nb_blr rst blr_fast blr_fastb vdda vss
* shaper_stages: the common-base npn (8 e)
X1 c1 vb1 si vss npn13g2 nx=1 selft=0
* shaper_in: Re, two segments from si to vss (3 e and 4 e), and Rd between rdt and c1 (12 e)
X2 si net_5_2 vss rppd w=0.5u l=45u
X3 vss net_5_2 vss rppd w=0.5u l=45u
X4 rdt c1 vss rppd w=0.5u l=45u
* shaper_ref: vb1's resistor to its diodes (9 e)
X5 vb1 qb vss rppd w=1u l=42u
* servo: the sink, gate on vint (6 e)
X6 si vint sa vss sg13_hv_nmos w=8u l=2u
* rest: a power-down inverter (1 e)
X7 pdxb pdx vss vss sg13_hv_nmos w=0.45u l=0.45u
.ends shaper

.subckt comparator sp sn vthp vthn gate out nb nb_out vdda vss vsso
* comparator: 4 e
X1 d1 sp ta vss sg13_hv_nmos w=2u l=1u
.ends comparator

.subckt sg13g2_buf_1 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=550.00n l=130.00n
XP0 net1 A VDD VDD sg13_lv_pmos w=840.00n l=130.00n
.ends sg13g2_buf_1

.subckt bias bias_en_l rst_l blr_fast_l mask_l vddd vdda vss vbp vcasc nb nb_blr nb_out rst rstb blr_fast blr_fastb gate bias_ok
* bias: 7 e
XMR vbp vbp vdda vdda sg13_hv_pmos w=10u l=1u
.ends bias
