// rolda_ota and its common-mode loop as a two-stage Miller amplifier, to be placed in
// the kit's gain network, sense resistors and loads

`include "disciplines.vams"
`include "constants.vams"

// width of the driver's turn-off below the square law, as a share of its level
`define SOFT 0.05
// current floor of the knee, as a share of iload, so that a driver fully off is still
// in saturation rather than 0/0
`define FLOOR 1e-6
// o1 limits, the first stage's output against its rails
`define RAIL_WIDTH 0.02
`define RAIL_CONDUCTANCE 1e-3

module rolda_ota_va(inp, inn, outp, outn, vsense, vocm);
	inout inp, inn, outp, outn, vsense, vocm;
	electrical inp, inn, outp, outn, vsense, vocm;
	electrical o1p, o1n, zp, zn, fold, cmfb, noise;

	// input pair
	parameter real cin = 0 from [0:inf);

	// first stage, o1 held between o1_low and o1_high about its quiescent level
	parameter real gm1 = 0.6e-3 from (0:inf);
	parameter real islew = 50e-6 from (0:inf);
	parameter real fold_hz = 500e6 from (0:inf);
	parameter real g1 = 300e-9 from [0:inf);
	parameter real c1 = 50e-15 from [0:inf);
	parameter real o1_low = -1 from (-inf:0);
	parameter real o1_high = 2 from (0:inf);

	// second stage, driver current iload + gm2 (u + a2 u^2 + a3 u^3 + a4 u^4 + a5 u^5)
	// between ulo and uhi
	parameter real gm2 = 1.5e-3 from (0:inf);
	parameter real a2 = 0;
	parameter real a3 = 0;
	parameter real a4 = 0;
	parameter real a5 = 0;
	parameter real ulo = -0.1 from (-inf:0);
	parameter real uhi = 0.1 from (0:inf);
	parameter real go2 = 10e-6 from [0:inf);
	parameter real co = 0 from [0:inf);

	// class-A limits: the load's current from vdd, the driver's largest current and
	// the saturation voltages of both
	parameter real iload = 250e-6 from (0:inf);
	parameter real imax = 5e-3 from (0:inf);
	parameter real vdd = 3.3 from (0:inf);
	parameter real vdsat = 0.25 from (0:inf);
	parameter real vdsat_exponent = 0.5 from [0:1];
	parameter real vdsat_load = 0.25 from (0:inf);
	parameter real vknee = 0.02 from (0:inf);

	// miller compensation
	parameter real cc = 2e-12 from (0:inf);
	parameter real rz = 800 from (0:inf);
	parameter real cgd = 0 from [0:inf);

	// common-mode loop
	parameter real gmc = 100e-6 from [0:inf);
	parameter real cm_hz = 10e6 from (0:inf);

	// input-referred noise, differential
	parameter real noise_white = 0 from [0:inf);
	parameter real noise_flicker = 0 from [0:inf);

	real vid, drive, drain_p, drain_n, load_p, load_n;

	// the fitted polynomial, continued beyond its range by the square law from the
	// level and slope at its ends: towards zero below (smoothly, as the driver turns
	// off and the load's current alone pulls up) and towards imax above
	analog function real saturated;
		input u, gm2, a2, a3, a4, a5, ulo, uhi, iload, imax;
		real u, gm2, a2, a3, a4, a5, ulo, uhi, iload, imax;
		real bound, level, slope, z, excess;
		begin
			bound = u < ulo ? ulo : (u > uhi ? uhi : u);
			level = iload + gm2 * (bound + a2 * pow(bound, 2) + a3 * pow(bound, 3)
				+ a4 * pow(bound, 4) + a5 * pow(bound, 5));
			slope = gm2 * (1 + 2 * a2 * bound + 3 * a3 * pow(bound, 2) + 4 * a4 * pow(bound, 3)
				+ 5 * a5 * pow(bound, 4));
			z = 1 + slope * (u - bound) / (2 * level);
			if (u < ulo)
				saturated = level * pow(`SOFT * ln(1 + exp(z / `SOFT)), 2);
			else if (u > uhi) begin
				excess = level * (z * z - 1);
				saturated = level + excess / sqrt(1 + pow(excess / (imax - level), 2));
			end else
				saturated = level;
		end
	endfunction

	// share of the saturated current left at drain-source voltage v: square law with a
	// smooth knee, which moves with the current
	analog function real triode;
		input v, current, iload, vdsat, vdsat_exponent, vknee;
		real v, current, iload, vdsat, vdsat_exponent, vknee;
		real knee, excess, effective, x;
		begin
			knee = vdsat * pow(current / iload + `FLOOR, vdsat_exponent);
			excess = knee - v - vknee;
			effective = knee - 0.5 * (excess + sqrt(excess * excess + 4 * vknee * knee));
			x = effective / knee;
			triode = x * (2 - x);
		end
	endfunction

	// smooth ramp, zero below 0 and x above
	analog function real ramp;
		input x;
		real x;
		ramp = x > 40 * `RAIL_WIDTH ? x : `RAIL_WIDTH * ln(1 + exp(x / `RAIL_WIDTH));
	endfunction

	analog begin
		// input noise as a voltage on a 1 ohm branch
		I(noise) <+ V(noise);
		I(noise) <+ white_noise(noise_white, "white");
		I(noise) <+ flicker_noise(noise_flicker, 1, "flicker");
		vid = V(inp, inn) + V(noise);
		I(inp) <+ cin * ddt(V(inp));
		I(inn) <+ cin * ddt(V(inn));

		// pair current, limited to the slew current, through the folding pole
		drive = islew * tanh(gm1 * vid / (2 * islew));
		I(fold) <+ V(fold) - drive;
		I(fold) <+ ddt(V(fold)) / (2 * `M_PI * fold_hz);
		I(o1p) <+ V(fold);
		I(o1n) <+ -V(fold);
		I(o1p) <+ g1 * V(o1p) + c1 * ddt(V(o1p));
		I(o1n) <+ g1 * V(o1n) + c1 * ddt(V(o1n));
		I(o1p) <+ `RAIL_CONDUCTANCE * (ramp(V(o1p) - o1_high) - ramp(o1_low - V(o1p)));
		I(o1n) <+ `RAIL_CONDUCTANCE * (ramp(V(o1n) - o1_high) - ramp(o1_low - V(o1n)));

		// common-mode error, one pole
		I(cmfb) <+ V(cmfb) - V(vsense, vocm);
		I(cmfb) <+ ddt(V(cmfb)) / (2 * `M_PI * cm_hz);
		I(o1p) <+ -gmc * V(cmfb);
		I(o1n) <+ -gmc * V(cmfb);

		// miller capacitor and nulling resistor, gate-drain capacitance of the driver
		I(o1p, zp) <+ V(o1p, zp) / rz;
		I(o1n, zn) <+ V(o1n, zn) / rz;
		I(zp, outp) <+ cc * ddt(V(zp, outp));
		I(zn, outn) <+ cc * ddt(V(zn, outn));
		I(o1p, outp) <+ cgd * ddt(V(o1p, outp));
		I(o1n, outn) <+ cgd * ddt(V(o1n, outn));

		// class-A second stage: driver against the load's current
		drain_p = saturated(V(o1p), gm2, a2, a3, a4, a5, ulo, uhi, iload, imax);
		drain_n = saturated(V(o1n), gm2, a2, a3, a4, a5, ulo, uhi, iload, imax);
		load_p = iload * triode(vdd - V(outp), iload, iload, vdsat_load, 0, vknee);
		load_n = iload * triode(vdd - V(outn), iload, iload, vdsat_load, 0, vknee);
		I(outp) <+ drain_p * triode(V(outp), drain_p, iload, vdsat, vdsat_exponent, vknee) - load_p;
		I(outn) <+ drain_n * triode(V(outn), drain_n, iload, vdsat, vdsat_exponent, vknee) - load_n;
		I(outp) <+ go2 * V(outp, vocm) + co * ddt(V(outp));
		I(outn) <+ go2 * V(outn, vocm) + co * ddt(V(outn));
	end
endmodule
