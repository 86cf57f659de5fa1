// Real-number model of the AGOLF Tow-Thomas channel-select filter.
`timescale 1ns/1ps

// Every voltage is differential (P less N) and every current is the P-side
// current less the N-side one, so a capacitor or conductance keeps its
// per-side value. VG1 and VG2 are the amplifier inputs fed from INP (vg1n,
// vg2n), X1 and X2 the first-stage outputs, Z1 and Z2 the nodes between Rz
// and Cc, V1 and OUT the amplifier outputs.
//
// KCL, currents into each node:
//   VG1:  (vin - VG1)/RIN + (V1 - VG1)/RQ - (OUT + VG1)/R3 + iCB1 - iCG1 = 0
//   X1:   i1(VG1, X1) - iCX1 + (Z1 - X1)/RZ = 0
//   Z1:   (X1 - Z1)/RZ - iCC1 = 0
//   V1:   -i2(X1, V1) - iCV1 + iCC1 - iCB1 - (V1 - VG1)/RQ - (V1 - VG2)/R2 = 0
//   VG2:  (V1 - VG2)/R2 + iCB2 - iCG2 = 0
//   X2:   i1(VG2, X2) - iCX2 + (Z2 - X2)/RZ = 0
//   Z2:   (X2 - Z2)/RZ - iCC2 = 0
//   OUT:  -i2(X2, OUT) - iCOUT + iCC2 - iCB2 - (OUT + VG1)/R3 - OUT/RLOAD = 0
// with the first stage's current into X, odd in the input and in X,
//   i1(V, X) = GM1 V + GM3 V^3 + GV2X V^2 X + GVX2 V X^2 - G1 X - G13 X^3
// and the second stage's current, odd in its two voltages,
//   i2(X, V) = GM2 X + G3 X^3 + GX2V X^2 V + GXV2 X V^2 + G2 V + GO3 V^3
// and the capacitor currents
//   iCB1 = C(code) d(V1 - VG1)/dt     iCB2 = C(code) d(OUT - VG2)/dt
//   iCG1 = CVG dVG1/dt                 iCG2 = CVG dVG2/dt
//   iCX1 = C1 dX1/dt                   iCX2 = C1 dX2/dt
//   iCC1 = CC d(Z1 - V1)/dt            iCC2 = CC d(Z2 - OUT)/dt
//   iCV1 = (C2 + CV) dV1/dt            iCOUT = (C2 + CV + CLOAD) dOUT/dt
//   C(code) = CFIX + sum of code[k] CBIT[k]
// R3 runs from OUTN to vg1n, so it brings -OUT to VG1.
//
// Each op-amp's output common mode VC (a side, the mean of the two sides)
// is driven by the even part of its second stage's current, held by its CMFB
// (W, the CMFB output, one pole behind VC) and loaded by the network, whose
// inputs VGC1 and VGC2 are the common modes of VG1 and VG2. VC and W tilt the
// second stage's differential current. Currents into each node, a side:
//   VC1:  -e(X1, V1) - GCM0 VC1 - GCMW W1 - iCVC1 - iCBC1 - (VC1 - VGC1)/RQ - (VC1 - VGC2)/R2 = 0
//   W1:   ACM VC1 - W1 - TCM dW1/dt = 0
//   VC2:  -e(X2, OUT) - GCM0 VC2 - GCMW W2 - iCVC2 - iCBC2 - (VC2 - VGC1)/R3 - VC2/RLOAD = 0
//   W2:   ACM VC2 - W2 - TCM dW2/dt = 0
//   VGC1: -VGC1/RIN + (VC1 - VGC1)/RQ + (VC2 - VGC1)/R3 + iCBC1 - iCGC1 = 0
//   VGC2: (VC1 - VGC2)/R2 + iCBC2 - iCGC2 = 0
// with e(X, V) = ECXX X^2 + ECXV X V + ECVV V^2, i2 above gaining
//   KXC X VC + KVC V VC + KXW X W + KVW V W
// and iCBC1 = C(code) d(VC1 - VGC1)/dt, iCBC2 = C(code) d(VC2 - VGC2)/dt,
// iCGC = CVG dVGC/dt, iCVC1 = (CV + CCM0) dVC1/dt, iCVC2 = (CV + CLOAD + CCM0) dVC2/dt.
//
// Each capacitor follows the trapezoidal rule at the step h,
//   i(n+1) = (2C/h) (v(n+1) - v(n)) - i(n) = g v(n+1) - history(n),
//   history(n+1) = g v(n+1) + i(n+1),
// and the KCL at n+1 is solved by chord iterations, node -= J^-1 r(node),
// where J is the Jacobian, inverted once a code. The port gives OUT clamped
// so that each side, VCM +- vout/2, stays within the rails.

module agolf_model #(
    // STEP
    parameter real STEP = 1.0e-9,         // s, state update
    parameter integer ITERATIONS = 12,    // chord iterations at most a step
    parameter real TOLERANCE = 1.0e-12,   // V, last correction, far above the rounding of the sums

    // RESISTORS
    // Defaults are an earlier tt run without the input cubic and the common
    // mode. `AGOLF_MODEL_TT and the other corners in agolf_model_corners.svh
    // give the full set.
    parameter real RIN = 4999.8,          // ohm, the bench adds its source's 50 ohm
    parameter real RQ = 7071.3,
    parameter real R2 = 10000.8,
    parameter real R3 = 10000.8,

    // CAPACITOR BANK
    parameter real CFIX = 11.4599e-12,
    parameter real CBIT0 = 0.3234e-12,
    parameter real CBIT1 = 0.6468e-12,
    parameter real CBIT2 = 1.29355e-12,
    parameter real CBIT3 = 2.58715e-12,
    parameter real CBIT4 = 5.1743e-12,

    // OP-AMP
    parameter real GM1 = 1.47675e-3,      // S, input pair
    parameter real GM3 = 0.0,             // A/V^3, input pair cubic
    parameter real GV2X = 0.0,            // A/V^3, cross terms of the first stage
    parameter real GVX2 = 0.0,
    parameter real G13 = 0.0,             // A/V^3, cubic of the first-stage load
    parameter real G1 = 9.2491e-6,        // S, first-stage load
    parameter real C1 = 0.92662e-12,      // F, first-stage node
    parameter real GM2 = 3.11605e-3,      // S, second-stage driver
    parameter real G3 = 5.7922e-3,        // A/V^3, driver cubic
    parameter real GO3 = 99.741e-6,       // A/V^3, cubic of the output conductance
    parameter real GX2V = 1.37507e-3,     // A/V^3, cross terms of the second stage
    parameter real GXV2 = -413.12e-6,
    parameter real G2 = 224.97e-6,        // S, second-stage load
    parameter real C2 = 1.13785e-12,      // F, second-stage node
    parameter real CC = 2.55147e-12,      // F, Miller capacitor
    parameter real RZ = 1164.9,           // ohm, Miller zero

    // COMMON MODE
    parameter real ECXX = 0.0,            // A/V^2, even current a side
    parameter real ECXV = 0.0,
    parameter real ECVV = 0.0,
    parameter real GCM0 = 0.0,            // S, output common-mode conductance a side
    parameter real CCM0 = 0.0,            // F, output common-mode capacitance a side
    parameter real GCMW = 0.0,            // S, CMFB current a side per volt of W
    parameter real ACM = 1.0,             // V/V, CMFB output over the output common mode
    parameter real TCM = 1.0e-7,          // s, CMFB pole
    parameter real KXC = 0.0,             // A/V^2, differential current per X and VC
    parameter real KVC = 0.0,
    parameter real KXW = 0.0,             // A/V^2, differential current per X and W
    parameter real KVW = 0.0,

    // NODES AND LOAD
    parameter real CVG = 1.21934e-12,     // F, amplifier input with wiring
    parameter real CV = 0.114853e-12,     // F, wiring and capacitor bank at an output
    parameter real RLOAD = 10000.8,       // next stage
    parameter real CLOAD = 1.0e-12,

    // RAILS
    parameter real VDD = 1.2,             // V, supply
    parameter real VCM = 0.30             // V, output common mode
) (
    input  real        vin,
    input  logic [4:0] code,
    output real        vout
);

    // NODES
    localparam integer VG1 = 0, X1 = 1, Z1 = 2, V1 = 3, VG2 = 4, X2 = 5, Z2 = 6, OUT = 7;
    localparam integer VC1 = 8, W1 = 9, VC2 = 10, W2 = 11, VGC1 = 12, VGC2 = 13;
    localparam integer NODES = 14;

    // CAPACITORS
    real node [0:NODES-1];
    real residual [0:NODES-1];
    real change [0:NODES-1];
    real lu [0:NODES*NODES-1];           // LU factors of the Jacobian
    integer pivot [0:NODES-1];
    real inverse [0:NODES*NODES-1];      // the Jacobian's inverse, row by row

    // capacitor conductances 2C/h and trapezoidal histories, i(n+1) = g v(n+1) - history
    real gCB, gCG, gCX, gCC, gCV, gCOUT, gCVC1, gCVC2, gTW;
    real hCB1, hCG1, hCX1, hCC1, hCV1, hCB2, hCG2, hCX2, hCC2, hCOUT;
    real iCB1, iCG1, iCX1, iCC1, iCV1, iCB2, iCG2, iCX2, iCC2, iCOUT;
    real hCBC1, hCBC2, hCGC1, hCGC2, hCVC1, hCVC2, hTW1, hTW2;
    real iCBC1, iCBC2, iCGC1, iCGC2, iCVC1, iCVC2, iTW1, iTW2;

    integer factored_code;
    integer nonconverged;                // steps that used every iteration
    integer nonconverged_bursts;         // runs of such steps, one warning each
    integer code_errors;                 // unknown codes met, each new value once
    bit     in_burst;
    bit     code_unknown;
    logic [4:0] unknown_code;
    real    capbank;
    real    swing;                       // largest |vout| with both sides within the rails

    // CIRCUIT
    task kcl;
        iCB1 = gCB * (node[V1] - node[VG1]) - hCB1;
        iCG1 = gCG * node[VG1] - hCG1;
        iCX1 = gCX * node[X1] - hCX1;
        iCC1 = gCC * (node[Z1] - node[V1]) - hCC1;
        iCV1 = gCV * node[V1] - hCV1;
        iCB2 = gCB * (node[OUT] - node[VG2]) - hCB2;
        iCG2 = gCG * node[VG2] - hCG2;
        iCX2 = gCX * node[X2] - hCX2;
        iCC2 = gCC * (node[Z2] - node[OUT]) - hCC2;
        iCOUT = gCOUT * node[OUT] - hCOUT;
        iCBC1 = gCB * (node[VC1] - node[VGC1]) - hCBC1;
        iCBC2 = gCB * (node[VC2] - node[VGC2]) - hCBC2;
        iCGC1 = gCG * node[VGC1] - hCGC1;
        iCGC2 = gCG * node[VGC2] - hCGC2;
        iCVC1 = gCVC1 * node[VC1] - hCVC1;
        iCVC2 = gCVC2 * node[VC2] - hCVC2;
        iTW1 = gTW * node[W1] - hTW1;
        iTW2 = gTW * node[W2] - hTW2;

        residual[VG1] = (vin - node[VG1]) / RIN + (node[V1] - node[VG1]) / RQ - (node[OUT] + node[VG1]) / R3 + iCB1 - iCG1;
        residual[X1]  = GM1 * node[VG1] + GM3 * node[VG1] ** 3 + GV2X * node[VG1] ** 2 * node[X1] + GVX2 * node[VG1] * node[X1] ** 2 - G1 * node[X1] - G13 * node[X1] ** 3 - iCX1 + (node[Z1] - node[X1]) / RZ;
        residual[Z1]  = (node[X1] - node[Z1]) / RZ - iCC1;
        residual[V1]  = -(GM2 * node[X1] + G3 * node[X1] ** 3 + GX2V * node[X1] ** 2 * node[V1] + GXV2 * node[X1] * node[V1] ** 2) - (G2 * node[V1] + GO3 * node[V1] ** 3) - (KXC * node[X1] + KVC * node[V1]) * node[VC1] - (KXW * node[X1] + KVW * node[V1]) * node[W1] - iCV1 + iCC1 - iCB1 - (node[V1] - node[VG1]) / RQ - (node[V1] - node[VG2]) / R2;
        residual[VG2] = (node[V1] - node[VG2]) / R2 + iCB2 - iCG2;
        residual[X2]  = GM1 * node[VG2] + GM3 * node[VG2] ** 3 + GV2X * node[VG2] ** 2 * node[X2] + GVX2 * node[VG2] * node[X2] ** 2 - G1 * node[X2] - G13 * node[X2] ** 3 - iCX2 + (node[Z2] - node[X2]) / RZ;
        residual[Z2]  = (node[X2] - node[Z2]) / RZ - iCC2;
        residual[OUT] = -(GM2 * node[X2] + G3 * node[X2] ** 3 + GX2V * node[X2] ** 2 * node[OUT] + GXV2 * node[X2] * node[OUT] ** 2) - (G2 * node[OUT] + GO3 * node[OUT] ** 3) - (KXC * node[X2] + KVC * node[OUT]) * node[VC2] - (KXW * node[X2] + KVW * node[OUT]) * node[W2] - iCOUT + iCC2 - iCB2 - (node[OUT] + node[VG1]) / R3 - node[OUT] / RLOAD;

        residual[VC1]  = -(ECXX * node[X1] ** 2 + ECXV * node[X1] * node[V1] + ECVV * node[V1] ** 2) - GCM0 * node[VC1] - GCMW * node[W1] - iCVC1 - iCBC1 - (node[VC1] - node[VGC1]) / RQ - (node[VC1] - node[VGC2]) / R2;
        residual[W1]   = ACM * node[VC1] - node[W1] - iTW1;
        residual[VC2]  = -(ECXX * node[X2] ** 2 + ECXV * node[X2] * node[OUT] + ECVV * node[OUT] ** 2) - GCM0 * node[VC2] - GCMW * node[W2] - iCVC2 - iCBC2 - (node[VC2] - node[VGC1]) / R3 - node[VC2] / RLOAD;
        residual[W2]   = ACM * node[VC2] - node[W2] - iTW2;
        residual[VGC1] = -node[VGC1] / RIN + (node[VC1] - node[VGC1]) / RQ + (node[VC2] - node[VGC1]) / R3 + iCBC1 - iCGC1;
        residual[VGC2] = (node[VC1] - node[VGC2]) / R2 + iCBC2 - iCGC2;
    endtask

    // After a step, history = g v(n+1) + i(n+1) = 2 i(n+1) + history.
    task remember;
        hCB1 = 2.0 * iCB1 + hCB1;
        hCG1 = 2.0 * iCG1 + hCG1;
        hCX1 = 2.0 * iCX1 + hCX1;
        hCC1 = 2.0 * iCC1 + hCC1;
        hCV1 = 2.0 * iCV1 + hCV1;
        hCB2 = 2.0 * iCB2 + hCB2;
        hCG2 = 2.0 * iCG2 + hCG2;
        hCX2 = 2.0 * iCX2 + hCX2;
        hCC2 = 2.0 * iCC2 + hCC2;
        hCOUT = 2.0 * iCOUT + hCOUT;
        hCBC1 = 2.0 * iCBC1 + hCBC1;
        hCBC2 = 2.0 * iCBC2 + hCBC2;
        hCGC1 = 2.0 * iCGC1 + hCGC1;
        hCGC2 = 2.0 * iCGC2 + hCGC2;
        hCVC1 = 2.0 * iCVC1 + hCVC1;
        hCVC2 = 2.0 * iCVC2 + hCVC2;
        hTW1 = 2.0 * iTW1 + hTW1;
        hTW2 = 2.0 * iTW2 + hTW2;
    endtask

    function real capbank_of(input logic [4:0] c);
        capbank_of = CFIX + c[0] * CBIT0 + c[1] * CBIT1 + c[2] * CBIT2 + c[3] * CBIT3 + c[4] * CBIT4;
    endfunction

    // JACOBIAN
    // The linear part is exact under a finite difference about the present
    // state, and the cubics' slopes there are kept, so the chord iterations
    // converge in two or three passes. A new code keeps every capacitor's
    // voltage and current, so its history is rebuilt for the new gCB.
    task factor;
        real base [0:NODES-1];
        real saved, delta, largest, swap, gold;
        integer row, col, k, best;

        gold = gCB;
        capbank = capbank_of(code);
        gCB = 2.0 * capbank / STEP;
        if (gold > 0.0) begin
            hCB1 = (hCB1 - iCB1) * gCB / gold + iCB1;
            hCB2 = (hCB2 - iCB2) * gCB / gold + iCB2;
            hCBC1 = (hCBC1 - iCBC1) * gCB / gold + iCBC1;
            hCBC2 = (hCBC2 - iCBC2) * gCB / gold + iCBC2;
        end

        delta = 1.0e-6;
        kcl();
        for (row = 0; row < NODES; row++) base[row] = residual[row];
        for (col = 0; col < NODES; col++) begin
            saved = node[col];
            node[col] = saved + delta;
            kcl();
            for (row = 0; row < NODES; row++)
                lu[row * NODES + col] = (residual[row] - base[row]) / delta;
            node[col] = saved;
        end
        kcl();

        // LU with partial pivoting
        for (k = 0; k < NODES; k++) begin
            best = k;
            largest = (lu[k * NODES + k] < 0) ? -lu[k * NODES + k] : lu[k * NODES + k];
            for (row = k + 1; row < NODES; row++)
                if ((lu[row * NODES + k] < 0 ? -lu[row * NODES + k] : lu[row * NODES + k]) > largest) begin
                    best = row;
                    largest = (lu[row * NODES + k] < 0) ? -lu[row * NODES + k] : lu[row * NODES + k];
                end
            pivot[k] = best;
            if (best != k)
                for (col = 0; col < NODES; col++) begin
                    swap = lu[k * NODES + col];
                    lu[k * NODES + col] = lu[best * NODES + col];
                    lu[best * NODES + col] = swap;
                end
            for (row = k + 1; row < NODES; row++) begin
                lu[row * NODES + k] = lu[row * NODES + k] / lu[k * NODES + k];
                for (col = k + 1; col < NODES; col++)
                    lu[row * NODES + col] = lu[row * NODES + col] - lu[row * NODES + k] * lu[k * NODES + col];
            end
        end

        // inverse, one unit column at a time
        for (col = 0; col < NODES; col++) begin
            for (row = 0; row < NODES; row++) base[row] = (row == col) ? 1.0 : 0.0;
            for (row = 0; row < NODES; row++) begin
                if (pivot[row] != row) begin
                    swap = base[row];
                    base[row] = base[pivot[row]];
                    base[pivot[row]] = swap;
                end
                for (k = 0; k < row; k++) base[row] = base[row] - lu[row * NODES + k] * base[k];
            end
            for (row = NODES - 1; row >= 0; row--) begin
                for (k = row + 1; k < NODES; k++) base[row] = base[row] - lu[row * NODES + k] * base[k];
                base[row] = base[row] / lu[row * NODES + row];
            end
            for (row = 0; row < NODES; row++) inverse[row * NODES + col] = base[row];
        end
    endtask

    // STATE UPDATE
    // Written out rather than looped, because Icarus runs a loop about ten
    // times slower than the same sums in one expression.
`define AGOLF_CHANGE(k) change[k] = inverse[k*14+0] * residual[0] + inverse[k*14+1] * residual[1] + inverse[k*14+2] * residual[2] + inverse[k*14+3] * residual[3] + inverse[k*14+4] * residual[4] + inverse[k*14+5] * residual[5] + inverse[k*14+6] * residual[6] + inverse[k*14+7] * residual[7] + inverse[k*14+8] * residual[8] + inverse[k*14+9] * residual[9] + inverse[k*14+10] * residual[10] + inverse[k*14+11] * residual[11] + inverse[k*14+12] * residual[12] + inverse[k*14+13] * residual[13];
`define AGOLF_ABS(x) ((x) < 0.0 ? -(x) : (x))

    // An unknown code has no capacitance, so the model stops and holds its
    // state and output until the code is known again.
    task advance;
        integer pass;
        real largest;
        if ($isunknown(code)) begin
            if (!code_unknown || code !== unknown_code) begin
                code_errors++;
                $error("%m: code %b is unknown at %0t; the filter holds its state until it is known", code, $realtime);
            end
            code_unknown = 1'b1;
            unknown_code = code;
        end else begin
            code_unknown = 1'b0;
            if (code !== factored_code[4:0] || factored_code < 0) begin
                factor();
                factored_code = {27'd0, code};
            end

            largest = 0.0;
            for (pass = 0; pass < ITERATIONS; pass++) begin
                kcl();
                `AGOLF_CHANGE(0)
                `AGOLF_CHANGE(1)
                `AGOLF_CHANGE(2)
                `AGOLF_CHANGE(3)
                `AGOLF_CHANGE(4)
                `AGOLF_CHANGE(5)
                `AGOLF_CHANGE(6)
                `AGOLF_CHANGE(7)
                `AGOLF_CHANGE(8)
                `AGOLF_CHANGE(9)
                `AGOLF_CHANGE(10)
                `AGOLF_CHANGE(11)
                `AGOLF_CHANGE(12)
                `AGOLF_CHANGE(13)
                node[VG1] = node[VG1] - change[VG1];
                node[X1] = node[X1] - change[X1];
                node[Z1] = node[Z1] - change[Z1];
                node[V1] = node[V1] - change[V1];
                node[VG2] = node[VG2] - change[VG2];
                node[X2] = node[X2] - change[X2];
                node[Z2] = node[Z2] - change[Z2];
                node[OUT] = node[OUT] - change[OUT];
                node[VC1] = node[VC1] - change[VC1];
                node[W1] = node[W1] - change[W1];
                node[VC2] = node[VC2] - change[VC2];
                node[W2] = node[W2] - change[W2];
                node[VGC1] = node[VGC1] - change[VGC1];
                node[VGC2] = node[VGC2] - change[VGC2];
                largest = `AGOLF_ABS(change[X1]) + `AGOLF_ABS(change[V1]) + `AGOLF_ABS(change[X2]) + `AGOLF_ABS(change[OUT])
                        + `AGOLF_ABS(change[VC1]) + `AGOLF_ABS(change[VC2]);
                if (largest <= TOLERANCE) break;
            end

            // one warning a run of unconverged steps, every step counted
            if (!(largest <= TOLERANCE)) begin
                nonconverged++;
                if (!in_burst) begin
                    nonconverged_bursts++;
                    $warning("%m: step at %0t did not converge in %0d iterations (last correction %g V)",
                             $realtime, ITERATIONS, largest);
                end
                in_burst = 1'b1;
            end else
                in_burst = 1'b0;

            kcl();
            remember();
            vout = clamp(node[OUT]);
        end
    endtask

    // A lost solution (not a number) is never passed on, and the port keeps its last value.
    function real clamp(input real v);
        if (v != v)
            clamp = vout;
        else if (v > swing)
            clamp = swing;
        else if (v < -swing)
            clamp = -swing;
        else
            clamp = v;
    endfunction

    initial begin
        node[VG1] = 0.0;
        node[X1] = 0.0;
        node[Z1] = 0.0;
        node[V1] = 0.0;
        node[VG2] = 0.0;
        node[X2] = 0.0;
        node[Z2] = 0.0;
        node[OUT] = 0.0;
        node[VC1] = 0.0;
        node[W1] = 0.0;
        node[VC2] = 0.0;
        node[W2] = 0.0;
        node[VGC1] = 0.0;
        node[VGC2] = 0.0;
        gCB = 0.0;
        iCB1 = 0.0;
        iCB2 = 0.0;
        gCG = 2.0 * CVG / STEP;
        gCX = 2.0 * C1 / STEP;
        gCC = 2.0 * CC / STEP;
        gCV = 2.0 * (C2 + CV) / STEP;
        gCOUT = 2.0 * (C2 + CV + CLOAD) / STEP;
        gCVC1 = 2.0 * (CV + CCM0) / STEP;
        gCVC2 = 2.0 * (CV + CLOAD + CCM0) / STEP;
        gTW = 2.0 * TCM / STEP;
        iCBC1 = 0.0;
        iCBC2 = 0.0;
        hCBC1 = 0.0; hCBC2 = 0.0; hCGC1 = 0.0; hCGC2 = 0.0;
        hCVC1 = 0.0; hCVC2 = 0.0; hTW1 = 0.0; hTW2 = 0.0;
        hCB1 = 0.0; hCG1 = 0.0; hCX1 = 0.0; hCC1 = 0.0; hCV1 = 0.0;
        hCB2 = 0.0; hCG2 = 0.0; hCX2 = 0.0; hCC2 = 0.0; hCOUT = 0.0;
        factored_code = -1;
        nonconverged = 0;
        nonconverged_bursts = 0;
        code_errors = 0;
        in_burst = 1'b0;
        code_unknown = 1'b0;
        swing = 2.0 * ((VCM < VDD - VCM) ? VCM : VDD - VCM);
        vout = 0.0;
        forever begin
            #(STEP * 1.0e9);
            advance();
        end
    end

`undef AGOLF_CHANGE
`undef AGOLF_ABS

endmodule
