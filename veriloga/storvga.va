`include "constants.vams"
`include "disciplines.vams"

module storvga_model(inp, inn, outp, outn, vctrl, iref, bias_en, fast1, fast2, fast3, fast4, mute, vdd, vss);
  inout inp, inn, outp, outn, vctrl, iref, bias_en, fast1, fast2, fast3, fast4, mute, vdd, vss;
  electrical inp, inn, outp, outn, vctrl, iref, bias_en, fast1, fast2, fast3, fast4, mute, vdd, vss;

  // internal states, each a node whose voltage is the state
  electrical power, corr, pole1, pole2, pole3, pole4, shelf;

  // defaults are near the typical corner; the model bench gives every parameter from its block benches

  // gain against control: four equal stages, gm1 (R || Rtri - 1/gmL)
  parameter real gain_max_db = 43 from (0:80);
  parameter real load_ratio = 0.12 from (0:1);
  parameter real triode_k = 116 from (0:inf);
  parameter real triode_vt = 1.18 from (0:3);
  parameter real triode_alpha = 2.00 from [1:4];
  parameter real triode_knee = 0.074 from (0:0.5);
  parameter real vlim = 1.33 from (0:3);
  parameter real vlim_knee = 0.0054 from (0:0.5);

  // chain poles: a doublet and two equal second-order sections
  parameter real pole_hz = 367e6 from (0:inf);
  parameter real pole_q = 0.60 from (0:10);
  parameter real shelf_pole_hz = 50e6 from (0:inf);
  parameter real shelf_zero_hz = 53e6 from (0:inf);

  // offset loop: high-pass corner at maximum gain, and what each fast group adds to it
  parameter real loop_hz = 47e3 from (0:inf);
  parameter real gear1 = 34.5 from [0:inf);
  parameter real gear2 = 13.0 from [0:inf);
  parameter real gear3 = 5.07 from [0:inf);
  parameter real gear4 = 2.97 from [0:inf);

  // output stage
  parameter real out_cm = 0.42 from (0:3);
  parameter real out_swing = 0.27 from (0:3);

  // supply and power-down ramp
  parameter real i_active = 3.86e-3 from (0:inf);
  parameter real i_down = 1.9e-9 from [0:inf);
  parameter real ramp_s = 273e-9 from (0:inf);
  parameter real iref_r = 39e3 from (0:inf);

  real vsup, on, muted, groups, vtri, overdrive, x, stage, stage_max, a_stage, vin, drive, vlin, vout;
  real w_pole, w_shelf_p, w_shelf_z, w_loop;

  analog function real level;
    input v, s;
    real v, s;
    level = 0.5 * (1 + tanh((v / s - 0.5) / 0.05));
  endfunction

  analog function real softplus;
    input v, knee;
    real v, knee;
    softplus = knee * ln(1 + exp(v / knee));
  endfunction

  analog begin
    vsup = max(V(vdd, vss), 0.1);

    // control inputs
    on = level(V(bias_en, vss), vsup);
    muted = level(V(mute, vss), vsup);
    groups = gear1 * level(V(fast1, vss), vsup) + gear2 * level(V(fast2, vss), vsup)
           + gear3 * level(V(fast3, vss), vsup) + gear4 * level(V(fast4, vss), vsup);

    // power-down ramp
    I(power) <+ V(power) - on;
    I(power) <+ ramp_s * ddt(V(power));

    // triode drive limited at vlim, conductance as an alpha-power law, relative to 1/R
    vtri = V(vctrl, vss) - softplus(V(vctrl, vss) - vlim, vlim_knee);
    overdrive = softplus(vtri - triode_vt, triode_knee);
    x = triode_k * pow(overdrive, triode_alpha);
    stage_max = 1 - load_ratio;
    stage = (1 / (1 + x) - load_ratio) / stage_max;
    a_stage = pow(10, gain_max_db / 80) * stage;

    // stage 1, with the correction taken out at its output
    vin = V(inp, inn) * (1 - muted);
    drive = a_stage * vin - V(corr);

    // doublet, then two second-order sections
    w_pole = `M_TWO_PI * pole_hz;
    w_shelf_p = `M_TWO_PI * shelf_pole_hz;
    w_shelf_z = `M_TWO_PI * shelf_zero_hz;
    I(shelf) <+ V(shelf) + ddt(V(shelf)) / w_shelf_p - drive - ddt(drive) / w_shelf_z;
    I(pole1) <+ ddt(V(pole1)) / w_pole - V(pole2);
    I(pole2) <+ ddt(V(pole2)) / w_pole + V(pole2) / pole_q + V(pole1) - V(shelf);
    I(pole3) <+ ddt(V(pole3)) / w_pole - V(pole4);
    I(pole4) <+ ddt(V(pole4)) / w_pole + V(pole4) / pole_q + V(pole3) - V(pole1);

    // stages 2 to 4 and the output stage, compressing as tanh
    vlin = a_stage * a_stage * a_stage * V(pole3);
    vout = out_swing * tanh(vlin / out_swing) * V(power);
    V(outp, vss) <+ V(power) * out_cm + vout / 2;
    V(outn, vss) <+ V(power) * out_cm - vout / 2;

    // integrator: loop gain at maximum gain crosses unity at loop_hz, each fast group adds to it;
    // in power-down its capacitors are held, so the state returns to zero
    w_loop = `M_TWO_PI * loop_hz * (1 + groups) / pow(pow(10, gain_max_db / 80), 3);
    I(corr) <+ ddt(V(corr)) - w_loop * vout * V(power) + (1 - V(power)) * V(corr) / ramp_s;

    // supply and reference
    I(vdd, vss) <+ i_down + (i_active - i_down) * V(power);
    I(iref, vss) <+ V(iref, vss) / iref_r;
  end
endmodule
