// rolda_ota and its common-mode loop as a two-stage Miller amplifier, to be placed in
// the kit's gain network, sense resistors and loads

`include "disciplines.vams"
`include "constants.vams"

module rolda_ota_va(inp, inn, outp, outn, vsense, vocm);
	inout inp, inn, outp, outn, vsense, vocm;
	electrical inp, inn, outp, outn, vsense, vocm;
	electrical o1p, o1n, zp, zn, fold, cmfb, noise;

	// first stage
	parameter real gm1 = 0.6e-3 from (0:inf);
	parameter real islew = 50e-6 from (0:inf);
	parameter real fold_hz = 500e6 from (0:inf);
	parameter real g1 = 300e-9 from [0:inf);
	parameter real c1 = 50e-15 from [0:inf);

	// second stage, gm2 * (u + a2 u^2 + a3 u^3 + a4 u^4 + a5 u^5)
	parameter real gm2 = 1.5e-3 from (0:inf);
	parameter real a2 = 0;
	parameter real a3 = 0;
	parameter real a4 = 0;
	parameter real a5 = 0;
	parameter real go2 = 10e-6 from [0:inf);
	parameter real co = 0 from [0:inf);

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

	real vid, drive;

	// second-stage current per volt of gm2, against the driver's gate voltage
	analog function real curve;
		input u, a2, a3, a4, a5;
		real u, a2, a3, a4, a5;
		curve = u + a2 * pow(u, 2) + a3 * pow(u, 3) + a4 * pow(u, 4) + a5 * pow(u, 5);
	endfunction

	analog begin
		// input noise as a voltage on a 1 ohm branch
		I(noise) <+ V(noise);
		I(noise) <+ white_noise(noise_white, "white");
		I(noise) <+ flicker_noise(noise_flicker, 1, "flicker");
		vid = V(inp, inn) + V(noise);

		// pair current, limited to the slew current, through the folding pole
		drive = islew * tanh(gm1 * vid / (2 * islew));
		I(fold) <+ V(fold) - drive;
		I(fold) <+ ddt(V(fold)) / (2 * `M_PI * fold_hz);
		I(o1p) <+ V(fold);
		I(o1n) <+ -V(fold);
		I(o1p) <+ g1 * V(o1p) + c1 * ddt(V(o1p));
		I(o1n) <+ g1 * V(o1n) + c1 * ddt(V(o1n));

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

		// class-A second stage, fitted over the dc sweep (about +-0.8 V a side)
		I(outp) <+ gm2 * curve(V(o1p), a2, a3, a4, a5);
		I(outn) <+ gm2 * curve(V(o1n), a2, a3, a4, a5);
		I(outp) <+ go2 * V(outp, vocm) + co * ddt(V(outp));
		I(outn) <+ go2 * V(outn, vocm) + co * ddt(V(outn));
	end
endmodule
