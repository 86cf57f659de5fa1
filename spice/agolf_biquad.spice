* agolf_biquad: the fully differential Tow-Thomas biquad of AGOLF.
* Two active-RC integrators, A1 (lossy, RQ) and A2 (lossless), R3 cross-coupled
* from the output back to A1's virtual grounds for the loop's sign:
*   H(s) = (R3/Rin) / (s^2 R2 R3 C1 C2 + s R2 R3 C2 / RQ + 1)
*   w0 = 1/sqrt(R2 R3 C1 C2) = 1/(R C),  Q = RQ/R,  H(0) = R3/Rin = 2 (6.02 dB)
* R = R2 = R3 = 10.0 kohm, Rin = R/2, RQ = R/sqrt(2); C1 = C2 = C(code) of
* agolf_capbank, Cnom = 15.92 pF at code 14 on the typical corner.
* rppd bars w = 2 um (weff 2.006 um): R = 129.22 ohm/um * l + 35.1 ohm of heads,
* fitted on res_typ at 27 C; rppd is +-10% over the res corners, which the code
* tunes out.
* Loop-break probes (the only ones in AGOLF): a 0 V source in series and a 0 A
* source beside it at each break, dc 0 and ac 0, so each is a wire in every
* analysis; only the stb deck gives them an AC value.
*   Vpd1n/Ipd1n, Vpd1p/Ipd1p: A1's differential loop, virtual ground to input pin
*   Vpd2n/Ipd2n, Vpd2p/Ipd2p: A2's differential loop
*   Vpc1/Ipc1, Vpc2/Ipc2:     each op-amp's CMFB loop, CMS to CMI
*   Vpl1/Ipl1, Vpl2/Ipl2:     each op-amp's first-stage CM loop, LCS to LCG
* Node names: vg1n/vg1p (A1's virtual grounds, at its INN/INP pins through the
* probes), v1p/v1n (A1's outputs), vg2n/vg2p, and the ports OUTP/OUTN.
* Ports: INP/INN filter input, OUTP/OUTN output, VCM the CMFB reference,
* IB1/IB2 the 10 uA bias sinks for A1/A2, D0..D4 the tuning code (1 = branch on),
* CMS1/CMC1, CMS2/CMC2 the CMFB sense and control nodes for the test bus.
.subckt agolf_biquad VDD VSS INP INN OUTP OUTN VCM IB1 IB2 D0 D1 D2 D3 D4
+ CMS1 CMC1 CMS2 CMC2

* ---- integrator 1: lossy, V1 = -(Vin/Rin - Vout/R3) / (s C1 + 1/RQ) -------
XRinp INP vg1n VSS rppd w=2u l=38.42u b=0      ; Rin = R/2 = 5.00 kohm: gain R3/Rin = 2
XRinn INN vg1p VSS rppd w=2u l=38.42u b=0      ; Rin, N side
XRqp  v1p vg1n VSS rppd w=2u l=54.45u b=0      ; RQ = R/sqrt(2) = 7.07 kohm: Q = RQ/R = 0.707
XRqn  v1n vg1p VSS rppd w=2u l=54.45u b=0      ; RQ, N side
XC1p  v1p vg1n D0 D1 D2 D3 D4 VDD VSS agolf_capbank   ; C1, output plate at v1p, switches at vg1n
XC1n  v1n vg1p D0 D1 D2 D3 D4 VDD VSS agolf_capbank   ; C1, N side
XR3p  OUTN vg1n VSS rppd w=2u l=77.12u b=0     ; R3 = 10.0 kohm, cross-coupled: the loop's third inversion
XR3n  OUTP vg1p VSS rppd w=2u l=77.12u b=0     ; R3, N side
Vpd1n a1inn vg1n dc 0 ac 0                      ; probe: A1 differential loop, P half
Ipd1n 0 a1inn dc 0 ac 0
Vpd1p a1inp vg1p dc 0 ac 0                      ; probe: A1 differential loop, N half
Ipd1p 0 a1inp dc 0 ac 0
XA1 VDD VSS a1inp a1inn v1p v1n VCM IB1 CMS1 a1cmi CMC1 a1lcs a1lcg agolf_opamp
Vpc1 a1cmi CMS1 dc 0 ac 0                       ; probe: A1 CMFB loop, CMS to CMI
Ipc1 0 a1cmi dc 0 ac 0
Vpl1 a1lcg a1lcs dc 0 ac 0                      ; probe: A1 first-stage CM loop, LCS to LCG
Ipl1 0 a1lcg dc 0 ac 0

* ---- integrator 2: lossless, Vout = -V1 / (s R2 C2) ------------------------
XR2p  v1p vg2n VSS rppd w=2u l=77.12u b=0      ; R2 = 10.0 kohm
XR2n  v1n vg2p VSS rppd w=2u l=77.12u b=0      ; R2, N side
XC2p  OUTP vg2n D0 D1 D2 D3 D4 VDD VSS agolf_capbank  ; C2, output plate at OUTP
XC2n  OUTN vg2p D0 D1 D2 D3 D4 VDD VSS agolf_capbank  ; C2, N side
Vpd2n a2inn vg2n dc 0 ac 0                      ; probe: A2 differential loop, P half
Ipd2n 0 a2inn dc 0 ac 0
Vpd2p a2inp vg2p dc 0 ac 0                      ; probe: A2 differential loop, N half
Ipd2p 0 a2inp dc 0 ac 0
XA2 VDD VSS a2inp a2inn OUTP OUTN VCM IB2 CMS2 a2cmi CMC2 a2lcs a2lcg agolf_opamp
Vpc2 a2cmi CMS2 dc 0 ac 0                       ; probe: A2 CMFB loop, CMS to CMI
Ipc2 0 a2cmi dc 0 ac 0
Vpl2 a2lcg a2lcs dc 0 ac 0                      ; probe: A2 first-stage CM loop, LCS to LCG
Ipl2 0 a2lcg dc 0 ac 0

* ---- estimated wire loads (schematic only; removed once drawn) -------------
Xwvg1n vg1n VSS cparasitic c=30f               ; Rin, RQ, R3 and C1 meet here: ~150 um of Metal2
Xwvg1p vg1p VSS cparasitic c=30f
Xwvg2n vg2n VSS cparasitic c=25f               ; R2 and C2 meet here
Xwvg2p vg2p VSS cparasitic c=25f
Xwv1p  v1p VSS cparasitic c=40f                ; A1 output to RQ, R2 and C1 plates
Xwv1n  v1n VSS cparasitic c=40f
Xwop   OUTP VSS cparasitic c=50f               ; A2 output to C2, R3, the port and the ATB mux
Xwon   OUTN VSS cparasitic c=50f
.ends agolf_biquad
