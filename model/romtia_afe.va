// romtia_afe behavioural model, continuous time for OpenVAF
`include "constants.vams"
`include "disciplines.vams"

module romtia_afe_va(iin, outp, outn, vgain, start, track, pd, vdd, vss);
    inout iin, outp, outn, vgain, start, track, pd, vdd, vss;
    electrical iin, outp, outn, vgain, start, track, pd, vdd, vss;

    // start and track are ports only: the bench moves vgain at the start edge
    electrical gain, wake, high_out, high_rate, low_out, low_rate;

    // Defaults are the typical fit of the model bench, tia_core extracted
    // (signoff sim signoff/romtia.toml model --corner typical). The dark
    // offsets fitted there are below 1 nV and are typed in as zero.
    parameter real zt_high = 4841.1 from (0:inf);
    parameter real fn_high = 819.67e6 from (0:inf);
    parameter real q_high = 0.71979 from (0:inf);
    parameter real zt_low = 122.96 from (0:inf);
    parameter real fn_low = 1900.6e6 from (0:inf);
    parameter real q_low = 0.54132 from (0:inf);
    parameter real tau_to_high = 0.38266e-9 from (0:inf);
    parameter real tau_to_low = 0.20052e-9 from (0:inf);
    parameter real tau_wake = 4.3028e-9 from (0:inf);
    parameter real vcm = 0.37961;
    parameter real offset_high = 0;
    parameter real offset_low = 0;
    parameter real vout_pd = 0.78785;
    parameter real vin = 0.49467;
    parameter real rin = 20 from (0:inf);
    parameter real rout = 20 from (0:inf);
    parameter real gain_share = 0.5 from (0:1);
    parameter real gain_width = 0.02 from (0:inf);
    parameter real pd_width = 0.02 from (0:inf);

    // state capacitance of the gain and wake nodes
    parameter real cstate = 1e-12 from (0:inf);

    real supply, light, gain_target, toward_low, tau_gain, wake_target;
    real held, awake, w_high, w_low, signal, offset, target_p, target_n;

    analog begin
        supply = V(vdd, vss);

        // input node at the TIA's input level
        I(iin, vss) <+ (V(iin, vss) - vin) / rin;
        light = (V(iin, vss) - vin) / rin;

        // held gain: 0 high, 1 low
        gain_target = 0.5 * (1 + tanh((V(vgain, vss) - gain_share * supply) / (2 * gain_width)));
        toward_low = 0.5 * (1 + tanh((gain_target - V(gain)) / 0.01));
        tau_gain = tau_to_high + toward_low * (tau_to_low - tau_to_high);
        I(gain) <+ ddt(cstate * V(gain)) + (V(gain) - gain_target) * cstate / tau_gain;
        held = V(gain);

        // power-down: 1 awake, 0 down
        wake_target = 0.5 * (1 - tanh((V(pd, vss) - 0.5 * supply) / (2 * pd_width)));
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
