// Real-number model of the ovedsm loop: two delaying integrators and a comparator.
// Voltages are differential, u in units of full scale and v1, v2 in units of the
// reference (vrefp - vrefn). Every error term defaults to the ideal loop.
module ovedsm_model #(
    // loop coefficients
    parameter real a1 = 0.2,
    parameter real a2 = 0.5,
    parameter real a3 = 0.2,
    parameter real a4 = 0.2,

    // finite gain: leakage of the state and charge transfer ratio, a cycle
    parameter real leak1 = 0.0,
    parameter real leak2 = 0.0,
    parameter real transfer1 = 1.0,
    parameter real transfer2 = 1.0,

    // noise, rms a sample (.noise estimates for the opamps)
    parameter real ktc1_noise = 0.0,   // Cs1, referred to u
    parameter real ota1_noise = 0.0,   // referred to u
    parameter real ktc2_noise = 0.0,   // Cs2a and Cs2b, referred to v1
    parameter real ota2_noise = 0.0,   // referred to v1

    // offsets, referred to u, v1 and v2
    parameter real ota1_offset = 0.0,
    parameter real ota2_offset = 0.0,
    parameter real comparator_offset = 0.0,

    // sampler residue on u: u + h2 u^2 + h3 u^3
    parameter real h2 = 0.0,
    parameter real h3 = 0.0,

    // slew rate (reference units a second) and time constant of each output step,
    // over the integration time left in phi2; zero time constant settles at once
    parameter real slew1 = 1.0e30,
    parameter real tau1 = 0.0,
    parameter real slew2 = 1.0e30,
    parameter real tau2 = 0.0,
    parameter real settle_time = 37.0e-9,

    // output swing, reference units
    parameter real swing1 = 1.0e30,
    parameter real swing2 = 1.0e30,

    parameter integer seed = 1
) (
    input logic clk,
    input real u,
    output logic y,
    output real v1,
    output real v2
);

    localparam real NORMAL_SCALE = 1.0e6;

    integer state_seed = seed;
    real state1 = 0.0;
    real state2 = 0.0;
    real feedback;
    real sampled;
    real step1;
    real step2;

    initial begin
        y = 1'b0;
        v1 = 0.0;
        v2 = 0.0;
    end

    function automatic real normal();
        normal = $dist_normal(state_seed, 0, 1000000) / NORMAL_SCALE;
    endfunction

    function automatic real clip(input real value, input real limit);
        if (value > limit)
            clip = limit;
        else if (value < -limit)
            clip = -limit;
        else
            clip = value;
    endfunction

    // slew at the rate until the remaining error falls to slew * tau, then
    // settle exponentially for the rest of the time
    function automatic real settled(input real step, input real slew, input real tau);
        real size;
        real slewing;
        if (tau <= 0.0) begin
            settled = step;
        end else begin
            size = (step < 0.0) ? -step : step;
            if (size <= slew * tau) begin
                settled = step * (1.0 - $exp(-settle_time / tau));
            end else begin
                slewing = size / slew - tau;
                if (slewing >= settle_time)
                    settled = ((step < 0.0) ? -1.0 : 1.0) * slew * settle_time;
                else
                    settled = ((step < 0.0) ? -1.0 : 1.0)
                              * (size - slew * tau * $exp(-(settle_time - slewing) / tau));
            end
        end
    endfunction

    always @(posedge clk) begin
        // phi1: the states are held, the comparator decides on v2, Cs1 samples u
        v1 <= state1;
        v2 <= state2;
        y <= (state2 + comparator_offset > 0.0);
        feedback = (state2 + comparator_offset > 0.0) ? 1.0 : -1.0;
        sampled = u + h2 * u * u + h3 * u * u * u
                  + ota1_offset + ktc1_noise * normal() + ota1_noise * normal();

        // phi2: both integrators take their charge
        step1 = transfer1 * (a1 * sampled - a3 * feedback) - leak1 * state1;
        step2 = transfer2 * (a2 * (state1 + ota2_offset + ktc2_noise * normal()
                                   + ota2_noise * normal()) - a4 * feedback)
                - leak2 * state2;
        state1 = clip(state1 + settled(step1, slew1, tau1), swing1);
        state2 = clip(state2 + settled(step2, slew2, tau2), swing2);
    end

endmodule
