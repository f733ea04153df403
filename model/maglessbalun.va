`include "constants.vams"
`include "disciplines.vams"

// behavioural model of the balun lna; the fitted parameter sets are in model/params
module maglessbalun(vdd, vss, rfin, outp, outn);
    inout vdd, vss, rfin, outp, outn;
    electrical vdd, vss, rfin, outp, outn;
    electrical series, polep, polen, white, rising, rising_dt;

    // supply
    parameter real idd = 10m from [0:inf);

    // input admittance
    parameter real vin = 0.2;
    parameter real rin = 50 from (0:inf);
    parameter real cin = 0.4p from [0:inf);
    parameter real rser = 100 from (0:inf);
    parameter real cser = 0 from [0:inf);

    // outp path, non-inverting
    parameter real gp = 18m;
    parameter real taup = 0 from [0:inf);
    parameter real tzp = 0;
    parameter real rp = 240 from (0:inf);
    parameter real cp = 160f from [0:inf);
    parameter real dropp = 0.2;
    parameter real k3p = 0;

    // outn path, inverting
    parameter real gn = -31m;
    parameter real taun = 0 from [0:inf);
    parameter real tzn = 0;
    parameter real rn = 120 from (0:inf);
    parameter real cn = 230f from [0:inf);
    parameter real dropn = 0.2;
    parameter real k3n = 0;

    // input-referred noise voltage, V^2/Hz: flat, rising as f^2 and falling as 1/f^2 from 1 GHz
    parameter real nflat = 0 from [0:inf);
    parameter real nrise = 0 from [0:inf);
    parameter real nfall = 0 from [0:inf);

    // internal nodes carry volts through 1 kohm, so each pole is tau = R C of its node
    localparam real runit = 1k;
    localparam real wref = 2 * `M_PI * 1e9;

    real drive, swingp, swingn;

    // i = v / r + k3 v^3 for small swings. a softening load (k3 < 0) is written as
    // (v / r) (1 + 2 b v^2) / (1 + 3 b v^2), which has the same cubic but keeps its
    // conductance above 2/3 of 1 / r, so that no second operating point appears
    analog function real load;
        input swing, resistance, cubic;
        real swing, resistance, cubic, soft;
        begin
            if (cubic < 0) begin
                soft = -cubic * resistance;
                load = swing / resistance * (1 + 2 * soft * swing * swing) / (1 + 3 * soft * swing * swing);
            end else
                load = swing / resistance + cubic * swing * swing * swing;
        end
    endfunction

    analog begin
        I(vdd, vss) <+ idd;

        // input: rin || cin, with a series rser-cser branch for the falling capacitance
        I(rfin, vss) <+ (V(rfin, vss) - vin) / rin + ddt(cin * V(rfin, vss));
        I(rfin, series) <+ V(rfin, series) / rser;
        I(series, vss) <+ ddt(cser * V(series, vss));

        // input-referred noise, as volts on 1-ohm nodes
        I(white) <+ V(white);
        I(white) <+ white_noise(nflat, "flat");
        I(white) <+ flicker_noise(nfall * 1e9 * 1e9, 2, "falling");
        I(rising) <+ V(rising);
        I(rising) <+ white_noise(nrise, "rising");
        I(rising_dt) <+ V(rising_dt) - ddt(V(rising)) / wref;

        drive = V(rfin, vss) - vin + V(white) + V(rising_dt);

        // internal poles
        I(polep) <+ (V(polep) - drive) / runit + ddt(taup / runit * V(polep));
        I(polen) <+ (V(polen) - drive) / runit + ddt(taun / runit * V(polen));

        // transconductance with its zero, into the output node
        I(vdd, outp) <+ gp * (V(polep) + tzp * ddt(V(polep)));
        I(vdd, outn) <+ gn * (V(polen) + tzn * ddt(V(polen)));

        // output loads about their dc level below vdd, with the cubic of each load
        swingp = V(outp, vdd) + dropp;
        swingn = V(outn, vdd) + dropn;
        I(outp, vdd) <+ load(swingp, rp, k3p);
        I(outn, vdd) <+ load(swingn, rn, k3n);
        I(outp, vss) <+ ddt(cp * V(outp, vss));
        I(outn, vss) <+ ddt(cn * V(outn, vss));
    end
endmodule
