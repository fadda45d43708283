// romtia_afe behavioural model, continuous time for OpenVAF
`include "constants.vams"
`include "disciplines.vams"

module romtia_afe_va(iin, outp, outn, vgain, start, track, pd, vdd, vss);
    inout iin, outp, outn, vgain, start, track, pd, vdd, vss;
    electrical iin, outp, outn, vgain, start, track, pd, vdd, vss;
    electrical prep, delayed, pulse, hold, gain, wake, high_out, high_rate, low_out, low_rate;

    // The fitted defaults are generated: make model-defaults writes the model
    // bench's typical fit into them (romtia_measure/model_defaults.py), and the
    // row model_defaults holds them to that fit. Don't edit them by hand.
    parameter real zt_high = 4693.8 from (0:inf);
    parameter real fn_high = 815.76e6 from (0:inf);
    parameter real q_high = 0.71989 from (0:inf);
    parameter real zt_low = 88.239 from (0:inf);
    parameter real fn_low = 1.9506e9 from (0:inf);
    parameter real q_low = 0.53749 from (0:inf);
    parameter real tau_to_high = 299.41e-12 from (0:inf);
    parameter real tau_to_low = 155.55e-12 from (0:inf);
    parameter real tau_wake = 3.8582e-9 from (0:inf);
    parameter real vcm = 0.39335;
    parameter real offset_high = -45.664e-12;
    parameter real offset_low = -1.4148e-12;
    parameter real vout_pd = 0.78788;
    parameter real vin = 0.49304;
    parameter real rin = 20 from (0:inf);
    parameter real rout = 20 from (0:inf);

    // prepare, monostable and hold
    parameter real r_prep = 500.21 from (0:inf);
    parameter real c_prep = 20.053e-12 from (0:inf);
    parameter real pulse_width = 667.77e-12 from (0:inf);
    parameter real r_delay = 4e3 from (0:inf);
    parameter real tau_gate = 266.61e-12 from (0:inf);
    parameter real tau_switch = 109.08e-12 from (0:inf);
    parameter real tau_latch = 200e-12 from (0:inf);
    parameter real latch_share = 0.5 from (0:1);
    parameter real latch_width = 0.02 from (0:inf);
    parameter real logic_width = 0.02 from (0:inf);
    parameter real hold_start = 0 from [0:1];

    // The hold node loses about 1.5% of the step to prep's 20 pF.
    parameter real c_hold = 0.3e-12 from (0:inf);

    // state capacitance of the pulse, gain and wake nodes
    parameter real cstate = 1e-12 from (0:inf);

    real supply, light, c_delay, started, late, tracking, down, trigger, closed;
    real threshold, rail, gain_target, toward_low, tau_gain, wake_target;
    real held, awake, w_high, w_low, signal, offset, target_p, target_n;

    analog function real step;
        input x, width;
        real x, width;
        step = 0.5 * (1 + tanh(x / (2 * width)));
    endfunction

    analog begin
        supply = V(vdd, vss);
        threshold = latch_share * supply;

        // input node at the TIA's input level
        I(iin, vss) <+ (V(iin, vss) - vin) / rin;
        light = (V(iin, vss) - vin) / rin;

        // prepare: vgain charges Cprep through Rprep
        I(vgain, prep) <+ V(vgain, prep) / r_prep;
        I(prep, vss) <+ ddt(c_prep * V(prep, vss));

        // monostable: start gated by its delayed, inverted copy
        // The delayed copy crosses half the supply one pulse width after start.
        c_delay = pulse_width / (r_delay * ln(2));
        I(start, delayed) <+ V(start, delayed) / r_delay;
        I(delayed, vss) <+ ddt(c_delay * V(delayed, vss));
        started = step(V(start, vss) - 0.5 * supply, logic_width);
        late = step(V(delayed, vss) - 0.5 * supply, logic_width);
        tracking = step(V(track, vss) - 0.5 * supply, logic_width);
        down = step(V(pd, vss) - 0.5 * supply, logic_width);
        trigger = (1 - down) * (1 - (1 - tracking) * (1 - started * (1 - late)));

        // the monostable's gates as one RC: 1 closes the switch
        I(pulse) <+ ddt(cstate * V(pulse)) + (V(pulse) - trigger) * cstate / tau_gate;
        closed = V(pulse);

        // hold: follows prep through the switch while the pulse is high, latched to the nearer rail after it
        // A latch has no defined operating point, so there (op, or the first
        // point of a transient) it sits at hold_start, as .ic sets the
        // transistors' hold node.
        if (analysis("static") || $abstime <= 0)
            rail = hold_start * supply;
        else
            rail = supply * step(V(hold, vss) - threshold, latch_width);
        I(prep, hold) <+ closed * V(prep, hold) * c_hold / tau_switch;
        I(hold, vss) <+ ddt(c_hold * V(hold, vss));
        I(hold, vss) <+ (1 - closed) * (V(hold, vss) - rail) * c_hold / tau_latch;

        // gain from the hold node: 0 high, 1 low
        gain_target = step(V(hold, vss) - threshold, latch_width);
        toward_low = step(gain_target - V(gain), 0.005);
        tau_gain = tau_to_high + toward_low * (tau_to_low - tau_to_high);
        I(gain) <+ ddt(cstate * V(gain)) + (V(gain) - gain_target) * cstate / tau_gain;
        held = V(gain);

        // power-down: 1 awake, 0 down
        wake_target = 1 - down;
        I(wake) <+ ddt(cstate * V(wake)) + (V(wake) - wake_target) * cstate / tau_wake;
        awake = V(wake);

        // two poles at each gain, rate nodes scaled by 1/wn
        w_high = `M_TWO_PI * fn_high;
        I(high_out) <+ ddt(V(high_out)) / w_high - V(high_rate);
        I(high_rate) <+ ddt(V(high_rate)) / w_high + V(high_out) + V(high_rate) / q_high - zt_high * light;

        w_low = `M_TWO_PI * fn_low;
        I(low_out) <+ ddt(V(low_out)) / w_low - V(low_rate);
        I(low_rate) <+ ddt(V(low_rate)) / w_low + V(low_out) + V(low_rate) / q_low - zt_low * light;

        // differential output with its dark offset
        signal = (1 - held) * V(high_out) + held * V(low_out);
        offset = (1 - held) * offset_high + held * offset_low;
        target_p = vout_pd + awake * (vcm + 0.5 * (signal + offset) - vout_pd);
        target_n = vout_pd + awake * (vcm - 0.5 * (signal + offset) - vout_pd);
        I(outp, vss) <+ (V(outp, vss) - target_p) / rout;
        I(outn, vss) <+ (V(outn, vss) - target_n) / rout;
    end
endmodule
