`include "disciplines.vams"
`include "constants.vams"

module lna_core_model(rfin, emit, coll, vtank, rfout, vdd, iref, gnd, en, gain);
    inout rfin, emit, coll, vtank, rfout, vdd, iref, gnd, en, gain;
    electrical rfin, emit, coll, vtank, rfout, vdd, iref, gnd, en, gain;
    electrical rfx, b, bi, ei, mid, cb, bref, eref, cmz, nn, lag1;

    // INPUT NETWORK
    parameter real cdc = 4e-12;
    parameter real cex = 0.5e-12;
    parameter real rb = 3.0;
    parameter real re = 0.7;
    parameter real cpi = 0.5e-12;
    parameter real cmu = 30e-15;

    // Q1 COLLECTOR CURRENT
    parameter real ic0 = 5e-3;
    parameter real vbe0 = 0.8;
    parameter real gm = 0.18;
    parameter real g2 = 3.5;
    parameter real g3 = 45.0;
    parameter real beta = 400.0;
    parameter real tau1 = 0.0;
    parameter real vtail = -24e-3;      // exponential below this v, where the cubic is not fitted

    // BASE NETWORK AND MIRROR
    parameter real rfeed = 10e3;
    parameter real rcomp = 200e3;
    parameter real rbal = 20.0;
    parameter real icr0 = 240e-6;
    parameter real vbr0 = 0.8;
    parameter real nvtr = 27e-3;
    parameter real betar = 400.0;
    parameter real cpir = 20e-15;
    parameter real cm = 10e-12;
    parameter real rcm = 59.0;

    // CASCODE AND TAP
    parameter real ie20 = 5e-3;
    parameter real vbe20 = 0.8;
    parameter real nvt2 = 27e-3;
    parameter real alpha2 = 0.997;
    parameter real cpi2 = 150e-15;
    parameter real cmid = 30e-15;
    parameter real rbl = 20e3;
    parameter real rcb = 1e3;
    parameter real ccb = 6e-12;
    parameter real cout = 100e-15;
    parameter real cjc2 = 0.0;
    parameter real pc2 = 0.558;
    parameter real mc2 = 0.12;
    parameter real fc2 = 0.8;
    parameter real cjs2 = 0.0;
    parameter real ps2 = 0.46;
    parameter real ms2 = 0.23;
    parameter real gout = 1e-5;
    parameter real vcoll0 = 1.45;
    parameter real c1 = 0.5e-12;
    parameter real c2 = 0.6e-12;
    parameter real rq = 1.5e3;

    // MODES
    parameter real vthen = 0.55;        // en where the enable decoding crosses half the supply
    parameter real spanen = 20e-3;      // its 10 to 90 % width
    parameter real vthgain = 0.55;
    parameter real spangain = 20e-3;
    parameter real rpullen = 3e6;       // en to gnd
    parameter real rpullgain = 4e6;     // gain to vdd, with en high
    parameter real roff = 330.0;        // iref to gnd in standby
    parameter real rhold = 2e6;         // mid to gnd in standby
    parameter real sharelg = 0.25;      // Q2's emitter current reaching coll in low gain
    parameter real cmidhg = 0.0;        // off units at mid, high gain
    parameter real cmidlg = 0.0;        // off units at mid, low gain
    parameter real coutlg = 100e-15;
    parameter real goutlg = 1e-5;
    parameter real vcolllg = 1.45;

    // SUPPLY FILTER
    parameter real rf = 4.35;
    parameter real cf = 100e-12;

    // WIRING FROM THE EXTRACTION
    parameter real cwrfin = 0.0;
    parameter real cwbase = 0.0;
    parameter real cwemit = 0.0;
    parameter real cwcoll = 0.0;
    parameter real cwrfout = 0.0;
    parameter real cwvtank = 0.0;
    parameter real cwiref = 0.0;
    parameter real cwbe = 0.0;
    parameter real cwrb = 0.0;
    parameter real cwco = 0.0;
    parameter real cwmid = 0.0;
    parameter real cwcb = 0.0;

    // INPUT NOISE, AT THE CORE'S OWN INPUT
    parameter real rn = 8.0;
    parameter real gu = 1e-4;
    parameter real gcor = 1e-3;
    parameter real ccor = 0.0;

    real v, icr, ie2, enabled, high;

    // Junction depletion charge, linear in capacitance beyond fc of the built-in voltage, as in SPICE
    analog function real depletion;
        input v, cj0, pj, mj, fc;
        real v, cj0, pj, mj, fc;
        begin
            if (v < fc * pj)
                depletion = cj0 * pj / (1 - mj) * (1 - pow(1 - v / pj, 1 - mj));
            else
                depletion = cj0 * (pj / (1 - mj) * (1 - pow(1 - fc, 1 - mj))
                    + ((1 - fc * (1 + mj)) * (v - fc * pj) + mj / (2 * pj) * (v * v - fc * fc * pj * pj))
                    / pow(1 - fc, 1 + mj));
        end
    endfunction

    // Logistic step of the pin voltage, 10 to 90 % over span
    analog function real decode;
        input v, threshold, span;
        real v, threshold, span;
        decode = 0.5 * (1 + tanh(ln(9.0) * (v - threshold) / span));
    endfunction

    // Q1's cubic about its operating point, continued below vtail as an exponential
    // of the same current and slope, so that Q1 turns off in standby instead of
    // following the cubic to a negative current
    analog function real collector;
        input v, ic0, gm, g2, g3, vtail;
        real v, ic0, gm, g2, g3, vtail, knee, slope;
        begin
            if (v >= vtail)
                collector = ic0 + gm * v + g2 * v * v + g3 * v * v * v;
            else begin
                knee = ic0 + gm * vtail + g2 * vtail * vtail + g3 * vtail * vtail * vtail;
                slope = gm + 2 * g2 * vtail + 3 * g3 * vtail * vtail;
                collector = knee * exp(slope / knee * (v - vtail));
            end
        end
    endfunction
    (* desc = "collector current of Q1", units = "A" *) real ic;
    (* desc = "share of Q2's emitter current that reaches coll", units = "" *) real share;

    analog begin
        // MODES
        enabled = decode(V(en, gnd), vthen, spanen);
        high = decode(V(gain, gnd), vthgain, spangain);
        share = sharelg + (1 - sharelg) * high;
        I(en, gnd) <+ V(en, gnd) / rpullen;
        // The core leaves gain floating in standby; 1 pS keeps its node defined here
        I(vdd, gain) <+ V(vdd, gain) * (enabled / rpullgain + 1e-12);

        // Input noise: en in series, in across the input, correlated through the noise node nn
        I(nn, gnd) <+ V(nn, gnd);
        I(nn, gnd) <+ white_noise(4 * `P_K * 290.0 * rn, "en");
        V(rfin, rfx) <+ V(nn, gnd);
        I(rfx, gnd) <+ gcor * V(nn, gnd) + ccor * ddt(V(nn, gnd));
        I(rfx, gnd) <+ white_noise(4 * `P_K * 290.0 * gu, "iu");

        // INPUT NETWORK
        I(rfx, b) <+ cdc * ddt(V(rfx, b));
        I(b, emit) <+ cex * ddt(V(b, emit));
        I(b, bi) <+ V(b, bi) / rb;
        I(ei, emit) <+ V(ei, emit) / re;
        I(bi, ei) <+ cpi * ddt(V(bi, ei));

        // Q1 COLLECTOR AND BASE CURRENT
        // lag1 holds Q1's drive delayed by its excess phase, so that at DC v is V(bi, ei) less vbe0
        I(lag1, gnd) <+ V(lag1, gnd) - (V(bi, ei) - vbe0) + tau1 * ddt(V(lag1, gnd));
        v = V(lag1, gnd);
        ic = collector(v, ic0, gm, g2, g3, vtail);
        I(bi, ei) <+ ic / beta;

        // Q2, a junction at its own bias, passes alpha2 of its emitter current to the
        // collectors, and the rest leaves through its base. In low gain the dump group
        // takes all but sharelg of it into vtank.
        ie2 = ie20 * limexp((V(cb, mid) - vbe20) / nvt2);
        I(coll, mid) <+ alpha2 * share * ie2;
        I(vtank, mid) <+ alpha2 * (1 - share) * ie2;
        I(cb, mid) <+ (1 - alpha2) * ie2 + cpi2 * ddt(V(cb, mid));
        I(bi, mid) <+ cmu * ddt(V(bi, mid));
        I(mid, ei) <+ ic;

        // The bleed opens in standby, where the holder sinks mid
        I(mid, gnd) <+ V(mid, gnd) * (enabled / rbl + (1 - enabled) / rhold);
        I(mid, gnd) <+ ddt((cmid + high * cmidhg + (1 - high) * cmidlg) * V(mid, gnd));
        I(coll, gnd) <+ ddt((high * cout + (1 - high) * coutlg) * V(coll, gnd));
        I(coll, gnd) <+ enabled * (high * gout * (V(coll, gnd) - vcoll0) + (1 - high) * goutlg * (V(coll, gnd) - vcolllg));

        // Q2's base-collector and collector-substrate depletion charges, because the
        // collector swings to within a few hundred mV of Q2's base under a strong tone
        I(cb, coll) <+ ddt(depletion(V(cb, coll), cjc2, pc2, mc2, fc2));
        I(gnd, coll) <+ ddt(depletion(V(gnd, coll), cjs2, ps2, ms2, fc2));

        // CASCODE BASE BIAS
        I(vtank, cb) <+ V(vtank, cb) / rcb;
        I(cb, gnd) <+ ccb * ddt(V(cb, gnd));

        // TAP
        I(coll, rfout) <+ c1 * ddt(V(coll, rfout));
        I(rfout, gnd) <+ c2 * ddt(V(rfout, gnd));
        I(coll, vtank) <+ V(coll, vtank) / rq;

        // BASE FEED AND MIRROR
        I(iref, b) <+ V(iref, b) / rfeed;
        I(iref, bref) <+ V(iref, bref) / rcomp;
        icr = icr0 * limexp((V(bref, eref) - vbr0) / nvtr);
        I(iref, eref) <+ icr;
        I(iref, gnd) <+ (1 - enabled) * V(iref, gnd) / roff;
        I(bref, eref) <+ icr / betar + cpir * ddt(V(bref, eref));
        I(eref, gnd) <+ V(eref, gnd) / rbal;
        I(iref, cmz) <+ cm * ddt(V(iref, cmz));
        I(cmz, gnd) <+ V(cmz, gnd) / rcm;

        // SUPPLY FILTER
        I(vdd, vtank) <+ V(vdd, vtank) / rf;
        I(vtank, gnd) <+ cf * ddt(V(vtank, gnd));

        // WIRING
        I(rfin, gnd) <+ cwrfin * ddt(V(rfin, gnd));
        I(b, gnd) <+ cwbase * ddt(V(b, gnd));
        I(emit, gnd) <+ cwemit * ddt(V(emit, gnd));
        I(coll, gnd) <+ cwcoll * ddt(V(coll, gnd));
        I(rfout, gnd) <+ cwrfout * ddt(V(rfout, gnd));
        I(vtank, gnd) <+ cwvtank * ddt(V(vtank, gnd));
        I(iref, gnd) <+ cwiref * ddt(V(iref, gnd));
        I(b, emit) <+ cwbe * ddt(V(b, emit));
        I(rfin, b) <+ cwrb * ddt(V(rfin, b));
        I(coll, rfout) <+ cwco * ddt(V(coll, rfout));
        I(mid, gnd) <+ cwmid * ddt(V(mid, gnd));
        I(cb, gnd) <+ cwcb * ddt(V(cb, gnd));
    end
endmodule
