// taphase behavioural model

`include "constants.vams"
`include "disciplines.vams"

module taphase(vdda, vssa, en, code6, code5, code4, code3, code2, code1, code0,
               iout_p0, iout_p1, iout_p2, iout_n0, iout_n1, iout_n2, clk_osc);

inout vdda, vssa, en, code6, code5, code4, code3, code2, code1, code0;
inout iout_p0, iout_p1, iout_p2, iout_n0, iout_n1, iout_n2, clk_osc;
electrical vdda, vssa, en, code6, code5, code4, code3, code2, code1, code0;
electrical iout_p0, iout_p1, iout_p2, iout_n0, iout_n1, iout_n2, clk_osc;

// ring nodes, lag states, loop and servo states
electrical a0, a1, a2, b0, b1, b2;
electrical lag_next0, lag_next1, lag_next2, lag_fb0, lag_fb1, lag_fb2, lag_aux0, lag_aux1, lag_aux2;
electrical lag_sensor0, lag_sensor1, lag_sensor2;
electrical vagc0, vagc1, vagc2, vint0, vint1, vint2;
electrical feed_a0, feed_a1, feed_a2, feed_b0, feed_b1, feed_b2, feed_n0, feed_n1, feed_n2;
electrical pass_a0, pass_a1, pass_a2, pass_b0, pass_b1, pass_b2, pass_n0, pass_n1, pass_n2;
electrical rect_pos0, rect_pos1, rect_pos2, rect_neg0, rect_neg1, rect_neg2;
electrical servo0, servo1, servo2, pin_state0, pin_state1, pin_state2;

// Defaults are a tt fit by model/fit.tcl, so the module runs alone; fit the corner you simulate.

// references
parameter real iref_nom = 1e-05 from (0:inf);
parameter real iref_tnom = 300.15 from (0:inf);
parameter real vmid_ratio = 0.5 from (0:1);
parameter real kick_ratio = 0.0500078 from [0:0.5);

// bias DAC: I(nbias) = iref (base + weights of the set bits) / divisor
parameter real dac_base = 71.3404 from [0:inf);
parameter real dac_w0 = 0.964757 from [0:inf);
parameter real dac_w1 = 1.92881 from [0:inf);
parameter real dac_w2 = 3.8561 from [0:inf);
parameter real dac_w3 = 7.70928 from [0:inf);
parameter real dac_w4 = 15.4157 from [0:inf);
parameter real dac_w5 = 30.8265 from [0:inf);
parameter real dac_w6 = 61.643 from [0:inf);
parameter real dac_divisor = 112.0 from (0:inf);
parameter real logic_width = 0.05 from (0:inf);

// laws against the tail current: value at inbias_ref times (I(nbias)/inbias_ref)^exponent
parameter real inbias_ref = 1.23214e-05 from (0:inf);
parameter real gm_ref = 0.000112309 from (0:inf);
parameter real gm_exp = 0.872442;
parameter real gn_ratio = 0.991221 from (0:inf);
parameter real vk_ref = 0.0498339 from (0:inf);
parameter real vk_exp = 0.0916534;
parameter real k_ref = 0.174454 from [0:inf);
parameter real k_exp = 0.0569242;
parameter real vgl = 0.339321 from (0:inf);
parameter real tau_next_ref = 7.21082e-10 from [0:inf);
parameter real tau_next_exp = -0.698071;
parameter real tau_fb_ref = 7.28143e-10 from [0:inf);
parameter real tau_fb_exp = -0.676982;
parameter real ca_ref = 5.12592e-13 from (0:inf);
parameter real ca_exp = -0.012805;
parameter real cb_ref = 1.69375e-12 from (0:inf);
parameter real cb_exp = -0.000394727;
parameter real c_ab = 5.0051e-14 from [0:inf);
parameter real c_an = 2.11335e-15 from [0:inf);
parameter real c_bn = 5.09872e-15 from [0:inf);
parameter real gon_ref = 2.03537e-06 from [0:inf);
parameter real gon_exp = 0.731373;
parameter real gb_ref = 8.50388e-06 from [0:inf);
parameter real gb_exp = 0.167386;

// aux transconductor: Gaux = aux_ratio Gm / (1 + exp((vagc - vmid - aux_mid)/aux_slope))
parameter real aux_ratio_ref = 0.358133 from [0:inf);
parameter real aux_ratio_exp = 0.0476873;
parameter real aux_mid = 0.000528349;
parameter real aux_slope = 0.0455589 from (0:inf);
parameter real vk_aux = 0.048533 from (0:inf);
parameter real tau_aux_ref = 1.32907e-09 from [0:inf);
parameter real tau_aux_exp = -0.891757;

// vagc's feedthrough through the aux tail: a high-pass and a pole on the tail current into a, b and o_next
parameter real feed_a_ref = -0.425742;
parameter real feed_a_exp = -0.318415;
parameter real feed_b_ref = -0.110894;
parameter real feed_b_exp = -0.0919336;
parameter real feed_n_ref = -0.283107;
parameter real feed_n_exp = -0.414713;
parameter real tau_feed_a_ref = 4.02445e-09 from [0:inf);
parameter real tau_feed_a_exp = -0.779027;
parameter real tau_feed_b_ref = 2.30457e-09 from [0:inf);
parameter real tau_feed_b_exp = -0.808403;
parameter real tau_feed_n_ref = 4.57087e-09 from [0:inf);
parameter real tau_feed_n_exp = -0.757681;
parameter real tau_pass_a_ref = 4.04547e-09 from [0:inf);
parameter real tau_pass_a_exp = -0.7645;
parameter real tau_pass_b_ref = 2.3025e-09 from [0:inf);
parameter real tau_pass_b_exp = -0.781572;
parameter real tau_pass_n_ref = 4.52132e-09 from [0:inf);
parameter real tau_pass_n_exp = -0.775052;

// sensor pair, replica and pins
parameter real sensor_ratio = 1.68679 from (0:inf);
parameter real vk_sensor = 0.050245 from (0:inf);
parameter real tau_sensor = 6.06511e-09 from [0:inf);
parameter real pin_gain = 4.0;
parameter real g_pin = 6.48872e-06 from [0:inf);
parameter real c_pin = 1.014e-13 from [0:inf);
parameter real g_return = 6.7e-6 from [0:inf);

// amplitude detector: each half of the rectified sensor current through a pole of its own, and PI controller
parameter real det_pos = 0.24151 from [0:inf);
parameter real det_neg = 0.223894 from [0:inf);
parameter real tau_pos = 1.5e-09 from [0:inf);
parameter real tau_neg = 9.5e-09 from [0:inf);
parameter real det_ref = 0.0916905 from (0:inf);
parameter real det_round = 9.59032e-07 from (0:inf);
parameter real agc_r = 88512.1 from (0:inf);
parameter real agc_ci = 3.06915e-12 from (0:inf);
parameter real agc_cr = 4.11221e-13 from (0:inf);
parameter real agc_g = 6.12006e-08 from [0:inf);
parameter real rail_margin = 0.05 from (0:inf);

// DC servos: trim current Itrim tanh(state), rising at ki amperes a volt-second
parameter real a_servo_ki = 34.1488 from [0:inf);
parameter real a_servo_itrim = 1.67923e-06 from (0:inf);
parameter real pin_servo_ki = 7.292 from [0:inf);
parameter real pin_servo_itrim = 1.08019e-05 from (0:inf);

// comparator and switches
parameter real comp_gain = 18000.0 from (0:inf);
parameter real comp_rout = 1e3 from (0:inf);
parameter real g_switch = 8.72438e-05 from (0:inf);

// observable values
(* desc="a0 - b0", units="V" *) real ring0;
(* desc="loop 0 control", units="V" *) real agc0;
(* desc="loop 1 control", units="V" *) real agc1;
(* desc="loop 2 control", units="V" *) real agc2;
(* desc="sensor current of stage 0", units="A" *) real sensor0;
(* desc="tail bias current I(nbias)", units="A" *) real inbias;

real inbias_code, code_scale, vsupply, vmid, vkick, enabled, iref, scale, gm, gn, vk, isat, ga, cap_a, cap_b, gon, gb;
real tau_aux, tau_feed_a, tau_feed_b, tau_feed_n, tau_pass_a, tau_pass_b, tau_pass_n, aux_ratio, feed_a, feed_b, feed_n;
real tau_next, tau_fb, isensor, ireference, state_c;
real diff0, diff1, diff2, is0, is1, is2, gaux0, gaux1, gaux2;
real idet0, idet1, idet2, tail0, tail1, tail2;

// logic level of an analog input, smooth about vdd/2
analog function real level;
    input v, vdd, width;
    real v, vdd, width;
    begin
        level = 0.5*(1.0 + tanh((v - 0.5*vdd)/width));
    end
endfunction

// share of the aux tail steered to the aux pair
analog function real steered;
    input v, mid, slope;
    real v, mid, slope, x;
    begin
        x = (v - mid)/slope;
        if (x > 50.0) x = 50.0;
        if (x < -50.0) x = -50.0;
        steered = 1.0/(1.0 + exp(x));
    end
endfunction

// detector current into the loop node, held off the rails
analog function real railed;
    input i, v, vdd, margin;
    real i, v, vdd, margin;
    begin
        if (i > 0)
            railed = i*0.5*(1.0 + tanh((vdd - margin - v)/margin));
        else
            railed = i*0.5*(1.0 + tanh((v - margin)/margin));
    end
endfunction

analog begin
    // supplies, references and enable
    vsupply = V(vdda, vssa);
    vmid = vmid_ratio*vsupply;
    vkick = vmid + kick_ratio*vsupply;
    enabled = level(V(en, vssa), vsupply, logic_width);
    iref = iref_nom*$temperature/iref_tnom;

    // bias DAC
    inbias_code = iref*(dac_base
        + dac_w0*level(V(code0, vssa), vsupply, logic_width)
        + dac_w1*level(V(code1, vssa), vsupply, logic_width)
        + dac_w2*level(V(code2, vssa), vsupply, logic_width)
        + dac_w3*level(V(code3, vssa), vsupply, logic_width)
        + dac_w4*level(V(code4, vssa), vsupply, logic_width)
        + dac_w5*level(V(code5, vssa), vsupply, logic_width)
        + dac_w6*level(V(code6, vssa), vsupply, logic_width))/dac_divisor;
    inbias = enabled*inbias_code;

    // stage parameters at this tail current
    scale = max(inbias, 1e-3*inbias_ref)/inbias_ref;
    gm = enabled*gm_ref*pow(scale, gm_exp);
    gn = gn_ratio*gm;
    vk = vk_ref*pow(scale, vk_exp);
    isat = 2.0*vk*gm;
    ga = k_ref*pow(scale, k_exp)*gm;

    // Lags and capacitances follow the code but not en, so that en's edge moves no charge.
    code_scale = max(inbias_code, 1e-3*inbias_ref)/inbias_ref;
    tau_next = tau_next_ref*pow(code_scale, tau_next_exp);
    tau_fb = tau_fb_ref*pow(code_scale, tau_fb_exp);
    cap_a = ca_ref*pow(code_scale, ca_exp);
    cap_b = cb_ref*pow(code_scale, cb_exp);
    tau_aux = tau_aux_ref*pow(code_scale, tau_aux_exp);
    tau_feed_a = tau_feed_a_ref*pow(code_scale, tau_feed_a_exp);
    tau_feed_b = tau_feed_b_ref*pow(code_scale, tau_feed_b_exp);
    tau_feed_n = tau_feed_n_ref*pow(code_scale, tau_feed_n_exp);
    tau_pass_a = tau_pass_a_ref*pow(code_scale, tau_pass_a_exp);
    tau_pass_b = tau_pass_b_ref*pow(code_scale, tau_pass_b_exp);
    tau_pass_n = tau_pass_n_ref*pow(code_scale, tau_pass_n_exp);
    aux_ratio = aux_ratio_ref*pow(scale, aux_ratio_exp);
    feed_a = feed_a_ref*pow(scale, feed_a_exp);
    feed_b = feed_b_ref*pow(scale, feed_b_exp);
    feed_n = feed_n_ref*pow(scale, feed_n_exp);
    gon = enabled*gon_ref*pow(scale, gon_exp);
    gb = gb_ref*pow(scale, gb_exp);
    isensor = enabled*sensor_ratio*iref;
    ireference = enabled*det_ref*iref;

    diff0 = V(a0, b0);
    diff1 = V(a1, b1);
    diff2 = V(a2, b2);

    // extra lag of each output, one pole each
    I(lag_next0) <+ V(lag_next0) - diff0 + ddt(tau_next*V(lag_next0));
    I(lag_next1) <+ V(lag_next1) - diff1 + ddt(tau_next*V(lag_next1));
    I(lag_next2) <+ V(lag_next2) - diff2 + ddt(tau_next*V(lag_next2));
    I(lag_fb0) <+ V(lag_fb0) - diff0 + ddt(tau_fb*V(lag_fb0));
    I(lag_fb1) <+ V(lag_fb1) - diff1 + ddt(tau_fb*V(lag_fb1));
    I(lag_fb2) <+ V(lag_fb2) - diff2 + ddt(tau_fb*V(lag_fb2));
    I(lag_aux0) <+ V(lag_aux0) - diff0 + ddt(tau_aux*V(lag_aux0));
    I(lag_aux1) <+ V(lag_aux1) - diff1 + ddt(tau_aux*V(lag_aux1));
    I(lag_aux2) <+ V(lag_aux2) - diff2 + ddt(tau_aux*V(lag_aux2));
    I(lag_sensor0) <+ V(lag_sensor0) - diff0 + ddt(tau_sensor*V(lag_sensor0));
    I(lag_sensor1) <+ V(lag_sensor1) - diff1 + ddt(tau_sensor*V(lag_sensor1));
    I(lag_sensor2) <+ V(lag_sensor2) - diff2 + ddt(tau_sensor*V(lag_sensor2));

    // main transconductor: o_fb into its own b, o_next inverted into the next a
    I(vssa, b0) <+ isat*tanh(V(lag_fb0)/(2.0*vk));
    I(vssa, b1) <+ isat*tanh(V(lag_fb1)/(2.0*vk));
    I(vssa, b2) <+ isat*tanh(V(lag_fb2)/(2.0*vk));
    I(a1, vssa) <+ gn_ratio*isat*tanh(V(lag_next0)/(2.0*vk));
    I(a2, vssa) <+ gn_ratio*isat*tanh(V(lag_next1)/(2.0*vk));
    I(a0, vssa) <+ gn_ratio*isat*tanh(V(lag_next2)/(2.0*vk));

    // aux transconductor against o_next, tail steered by its loop
    gaux0 = aux_ratio*gm*steered(V(vagc0, vssa), vmid + aux_mid, aux_slope);
    gaux1 = aux_ratio*gm*steered(V(vagc1, vssa), vmid + aux_mid, aux_slope);
    gaux2 = aux_ratio*gm*steered(V(vagc2, vssa), vmid + aux_mid, aux_slope);
    tail0 = 2.0*vk_aux*gaux0;
    tail1 = 2.0*vk_aux*gaux1;
    tail2 = 2.0*vk_aux*gaux2;
    I(vssa, a1) <+ tail0*tanh(V(lag_aux0)/(2.0*vk_aux));
    I(vssa, a2) <+ tail1*tanh(V(lag_aux1)/(2.0*vk_aux));
    I(vssa, a0) <+ tail2*tanh(V(lag_aux2)/(2.0*vk_aux));

    // tail feedthrough; the low-passed tails are held in microamperes
    I(feed_a0) <+ V(feed_a0) - 1e6*tail0 + ddt(tau_feed_a*V(feed_a0));
    I(feed_a1) <+ V(feed_a1) - 1e6*tail1 + ddt(tau_feed_a*V(feed_a1));
    I(feed_a2) <+ V(feed_a2) - 1e6*tail2 + ddt(tau_feed_a*V(feed_a2));
    I(feed_b0) <+ V(feed_b0) - 1e6*tail0 + ddt(tau_feed_b*V(feed_b0));
    I(feed_b1) <+ V(feed_b1) - 1e6*tail1 + ddt(tau_feed_b*V(feed_b1));
    I(feed_b2) <+ V(feed_b2) - 1e6*tail2 + ddt(tau_feed_b*V(feed_b2));
    I(feed_n0) <+ V(feed_n0) - 1e6*tail0 + ddt(tau_feed_n*V(feed_n0));
    I(feed_n1) <+ V(feed_n1) - 1e6*tail1 + ddt(tau_feed_n*V(feed_n1));
    I(feed_n2) <+ V(feed_n2) - 1e6*tail2 + ddt(tau_feed_n*V(feed_n2));
    I(pass_a0) <+ V(pass_a0) - (1e6*tail0 - V(feed_a0)) + ddt(tau_pass_a*V(pass_a0));
    I(pass_a1) <+ V(pass_a1) - (1e6*tail1 - V(feed_a1)) + ddt(tau_pass_a*V(pass_a1));
    I(pass_a2) <+ V(pass_a2) - (1e6*tail2 - V(feed_a2)) + ddt(tau_pass_a*V(pass_a2));
    I(pass_b0) <+ V(pass_b0) - (1e6*tail0 - V(feed_b0)) + ddt(tau_pass_b*V(pass_b0));
    I(pass_b1) <+ V(pass_b1) - (1e6*tail1 - V(feed_b1)) + ddt(tau_pass_b*V(pass_b1));
    I(pass_b2) <+ V(pass_b2) - (1e6*tail2 - V(feed_b2)) + ddt(tau_pass_b*V(pass_b2));
    I(pass_n0) <+ V(pass_n0) - (1e6*tail0 - V(feed_n0)) + ddt(tau_pass_n*V(pass_n0));
    I(pass_n1) <+ V(pass_n1) - (1e6*tail1 - V(feed_n1)) + ddt(tau_pass_n*V(pass_n1));
    I(pass_n2) <+ V(pass_n2) - (1e6*tail2 - V(feed_n2)) + ddt(tau_pass_n*V(pass_n2));
    I(vssa, a0) <+ 1e-6*feed_a*V(pass_a0);
    I(vssa, a1) <+ 1e-6*feed_a*V(pass_a1);
    I(vssa, a2) <+ 1e-6*feed_a*V(pass_a2);
    I(vssa, b0) <+ 1e-6*feed_b*V(pass_b0);
    I(vssa, b1) <+ 1e-6*feed_b*V(pass_b1);
    I(vssa, b2) <+ 1e-6*feed_b*V(pass_b2);
    I(vssa, a1) <+ 1e-6*feed_n*V(pass_n0);
    I(vssa, a2) <+ 1e-6*feed_n*V(pass_n1);
    I(vssa, a0) <+ 1e-6*feed_n*V(pass_n2);

    // a-node loads to vmid: gl and the output conductance
    I(a0, vssa) <+ ga*vgl*tanh((V(a0, vssa) - vmid)/vgl) + gon*(V(a0, vssa) - vmid);
    I(a1, vssa) <+ ga*vgl*tanh((V(a1, vssa) - vmid)/vgl) + gon*(V(a1, vssa) - vmid);
    I(a2, vssa) <+ ga*vgl*tanh((V(a2, vssa) - vmid)/vgl) + gon*(V(a2, vssa) - vmid);
    I(b0, vssa) <+ gb*(V(b0, vssa) - vmid);
    I(b1, vssa) <+ gb*(V(b1, vssa) - vmid);
    I(b2, vssa) <+ gb*(V(b2, vssa) - vmid);

    // node capacitances: C1 and C2 with their devices and wiring, and the couplings
    I(a0, vssa) <+ ddt(cap_a*(V(a0, vssa) - vmid));
    I(a1, vssa) <+ ddt(cap_a*(V(a1, vssa) - vmid));
    I(a2, vssa) <+ ddt(cap_a*(V(a2, vssa) - vmid));
    I(b0, vssa) <+ ddt(cap_b*(V(b0, vssa) - vmid));
    I(b1, vssa) <+ ddt(cap_b*(V(b1, vssa) - vmid));
    I(b2, vssa) <+ ddt(cap_b*(V(b2, vssa) - vmid));
    I(a0, b0) <+ ddt(c_ab*V(a0, b0));
    I(a1, b1) <+ ddt(c_ab*V(a1, b1));
    I(a2, b2) <+ ddt(c_ab*V(a2, b2));
    I(a0, a1) <+ ddt(c_an*V(a0, a1));
    I(a1, a2) <+ ddt(c_an*V(a1, a2));
    I(a2, a0) <+ ddt(c_an*V(a2, a0));
    I(b0, a1) <+ ddt(c_bn*V(b0, a1));
    I(b1, a2) <+ ddt(c_bn*V(b1, a2));
    I(b2, a0) <+ ddt(c_bn*V(b2, a0));

    // kick: while en is low a0 sits at vkick and the other ring nodes at vmid
    I(a0, vssa) <+ g_switch*(1.0 - enabled)*(V(a0, vssa) - vkick);
    I(a1, vssa) <+ g_switch*(1.0 - enabled)*(V(a1, vssa) - vmid);
    I(a2, vssa) <+ g_switch*(1.0 - enabled)*(V(a2, vssa) - vmid);
    I(b0, vssa) <+ g_switch*(1.0 - enabled)*(V(b0, vssa) - vmid);
    I(b1, vssa) <+ g_switch*(1.0 - enabled)*(V(b1, vssa) - vmid);
    I(b2, vssa) <+ g_switch*(1.0 - enabled)*(V(b2, vssa) - vmid);

    // sensor pairs behind their mirrors' pole; stage 1 drives pin 2 and stage 2 pin 1
    is0 = isensor*tanh(V(lag_sensor0)/(2.0*vk_sensor));
    is1 = isensor*tanh(V(lag_sensor1)/(2.0*vk_sensor));
    is2 = isensor*tanh(V(lag_sensor2)/(2.0*vk_sensor));
    sensor0 = is0;
    I(vssa, iout_p0) <+ pin_gain*is0;
    I(vssa, iout_p2) <+ pin_gain*is1;
    I(vssa, iout_p1) <+ pin_gain*is2;
    I(iout_n0, vssa) <+ pin_gain*is0;
    I(iout_n2, vssa) <+ pin_gain*is1;
    I(iout_n1, vssa) <+ pin_gain*is2;
    I(iout_p0, vssa) <+ g_pin*(V(iout_p0, vssa) - vmid) + ddt(c_pin*V(iout_p0, vssa));
    I(iout_p1, vssa) <+ g_pin*(V(iout_p1, vssa) - vmid) + ddt(c_pin*V(iout_p1, vssa));
    I(iout_p2, vssa) <+ g_pin*(V(iout_p2, vssa) - vmid) + ddt(c_pin*V(iout_p2, vssa));
    I(iout_n0, vssa) <+ g_return*(V(iout_n0, vssa) - 0.5*vsupply);
    I(iout_n1, vssa) <+ g_return*(V(iout_n1, vssa) - 0.5*vsupply);
    I(iout_n2, vssa) <+ g_return*(V(iout_n2, vssa) - 0.5*vsupply);

    // amplitude loops: loop k reads the sensor of the node that stage k feeds. The rectifier's
    // halves are held in microamperes on their pole nodes.
    I(rect_pos0) <+ V(rect_pos0) - 0.5e6*(sqrt(is1*is1 + det_round*det_round) + is1) + ddt(tau_pos*V(rect_pos0));
    I(rect_pos1) <+ V(rect_pos1) - 0.5e6*(sqrt(is2*is2 + det_round*det_round) + is2) + ddt(tau_pos*V(rect_pos1));
    I(rect_pos2) <+ V(rect_pos2) - 0.5e6*(sqrt(is0*is0 + det_round*det_round) + is0) + ddt(tau_pos*V(rect_pos2));
    I(rect_neg0) <+ V(rect_neg0) - 0.5e6*(sqrt(is1*is1 + det_round*det_round) - is1) + ddt(tau_neg*V(rect_neg0));
    I(rect_neg1) <+ V(rect_neg1) - 0.5e6*(sqrt(is2*is2 + det_round*det_round) - is2) + ddt(tau_neg*V(rect_neg1));
    I(rect_neg2) <+ V(rect_neg2) - 0.5e6*(sqrt(is0*is0 + det_round*det_round) - is0) + ddt(tau_neg*V(rect_neg2));
    idet0 = ireference - 1e-6*(det_pos*V(rect_pos0) + det_neg*V(rect_neg0));
    idet1 = ireference - 1e-6*(det_pos*V(rect_pos1) + det_neg*V(rect_neg1));
    idet2 = ireference - 1e-6*(det_pos*V(rect_pos2) + det_neg*V(rect_neg2));
    I(vssa, vagc0) <+ railed(idet0, V(vagc0, vssa), vsupply, rail_margin);
    I(vssa, vagc1) <+ railed(idet1, V(vagc1, vssa), vsupply, rail_margin);
    I(vssa, vagc2) <+ railed(idet2, V(vagc2, vssa), vsupply, rail_margin);
    I(vagc0, vint0) <+ V(vagc0, vint0)/agc_r;
    I(vagc1, vint1) <+ V(vagc1, vint1)/agc_r;
    I(vagc2, vint2) <+ V(vagc2, vint2)/agc_r;
    I(vagc0, vssa) <+ ddt(agc_cr*V(vagc0, vssa)) + agc_g*(V(vagc0, vssa) - vkick);
    I(vagc1, vssa) <+ ddt(agc_cr*V(vagc1, vssa)) + agc_g*(V(vagc1, vssa) - vkick);
    I(vagc2, vssa) <+ ddt(agc_cr*V(vagc2, vssa)) + agc_g*(V(vagc2, vssa) - vkick);
    I(vint0, vssa) <+ ddt(agc_ci*V(vint0, vssa));
    I(vint1, vssa) <+ ddt(agc_ci*V(vint1, vssa));
    I(vint2, vssa) <+ ddt(agc_ci*V(vint2, vssa));

    // loop controls preset to vkick while en is low
    I(vagc0, vssa) <+ g_switch*(1.0 - enabled)*(V(vagc0, vssa) - vkick);
    I(vagc1, vssa) <+ g_switch*(1.0 - enabled)*(V(vagc1, vssa) - vkick);
    I(vagc2, vssa) <+ g_switch*(1.0 - enabled)*(V(vagc2, vssa) - vkick);
    I(vint0, vssa) <+ g_switch*(1.0 - enabled)*(V(vint0, vssa) - vkick);
    I(vint1, vssa) <+ g_switch*(1.0 - enabled)*(V(vint1, vssa) - vkick);
    I(vint2, vssa) <+ g_switch*(1.0 - enabled)*(V(vint2, vssa) - vkick);
    agc0 = V(vagc0, vssa);
    agc1 = V(vagc1, vssa);
    agc2 = V(vagc2, vssa);
    ring0 = diff0;

    // DC servos as integrators of a normalised state; the state is preset to 0 while en is low
    state_c = 1e-12;
    I(servo0) <+ ddt(state_c*V(servo0)) + state_c*(enabled*a_servo_ki/a_servo_itrim*(V(a0, vssa) - vmid))
        + g_switch*(1.0 - enabled)*V(servo0) + 1e-15*V(servo0);
    I(servo1) <+ ddt(state_c*V(servo1)) + state_c*(enabled*a_servo_ki/a_servo_itrim*(V(a1, vssa) - vmid))
        + g_switch*(1.0 - enabled)*V(servo1) + 1e-15*V(servo1);
    I(servo2) <+ ddt(state_c*V(servo2)) + state_c*(enabled*a_servo_ki/a_servo_itrim*(V(a2, vssa) - vmid))
        + g_switch*(1.0 - enabled)*V(servo2) + 1e-15*V(servo2);
    I(vssa, a0) <+ enabled*a_servo_itrim*tanh(V(servo0));
    I(vssa, a1) <+ enabled*a_servo_itrim*tanh(V(servo1));
    I(vssa, a2) <+ enabled*a_servo_itrim*tanh(V(servo2));
    I(pin_state0) <+ ddt(state_c*V(pin_state0)) + state_c*(enabled*pin_servo_ki/pin_servo_itrim*(V(iout_p0, vssa) - vmid))
        + g_switch*(1.0 - enabled)*V(pin_state0) + 1e-15*V(pin_state0);
    I(pin_state1) <+ ddt(state_c*V(pin_state1)) + state_c*(enabled*pin_servo_ki/pin_servo_itrim*(V(iout_p1, vssa) - vmid))
        + g_switch*(1.0 - enabled)*V(pin_state1) + 1e-15*V(pin_state1);
    I(pin_state2) <+ ddt(state_c*V(pin_state2)) + state_c*(enabled*pin_servo_ki/pin_servo_itrim*(V(iout_p2, vssa) - vmid))
        + g_switch*(1.0 - enabled)*V(pin_state2) + 1e-15*V(pin_state2);
    I(vssa, iout_p0) <+ enabled*pin_servo_itrim*tanh(V(pin_state0));
    I(vssa, iout_p1) <+ enabled*pin_servo_itrim*tanh(V(pin_state1));
    I(vssa, iout_p2) <+ enabled*pin_servo_itrim*tanh(V(pin_state2));

    // comparator: high-gain tanh of a0 - b0 into a rail-to-rail clk_osc
    I(clk_osc, vssa) <+ (V(clk_osc, vssa) - 0.5*vsupply*(1.0 + tanh(2.0*comp_gain*diff0/max(vsupply, 0.1))))/comp_rout;
end

endmodule
