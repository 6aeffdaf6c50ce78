"""Input-referred CMS noise of a reading from ngspice .noise spectra."""

import argparse
import sys

from .cms import SpectrumError, estimate, read_figures, read_spectrum

# what the noise deck measures at the corner and writes for this step
CIRCUIT_FIGURES = ("gain", "bank_f", "fc_hz")

INTEGRATOR_TERMS = ("transfer", "hold", "store")

COUNTED = {
    "vzero": "vzero through the CMS weights",
    "transfer": "the integrator's noise across the moving units at the end of each transfer "
                "(with those units' own switch noise)",
    "hold": "the integrator's noise at the ADC's capacitors in HOLD",
    "store": "the integrator's noise frozen on the offset store by the auto-zero",
}

# what no option of this step counts
ALWAYS_LEFT_OUT = ("the PGA's reset noise, which both windows share; vcal, the comparator and "
                   "the housekeeping ADC's own noise; the integrator's charge gain, taken as its "
                   "design value of 1; the down transfers, taken as the up transfer; and the "
                   "correlation of vzero in the samples with vzero in HOLD")


def _capacitor(text):
    try:
        capacitance, _, count = text.partition(":")
        return float(capacitance), int(count) if count else 1
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected C or C:N, got {text!r}") from None


def _count(text):
    try:
        count = int(text)
    except ValueError:
        count = 0
    if count < 1:
        raise argparse.ArgumentTypeError(f"expected a positive integer, got {text!r}")
    return count


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m noise", description=__doc__)
    parser.add_argument("--spectrum", required=True,
                        help="wrdata file, input-referred density with the excitation on the dump")
    parser.add_argument("--exc-on", metavar="SPECTRUM",
                        help="wrdata file, the same with the excitation on the pin")
    parser.add_argument("--m", type=int, required=True, choices=(1, 2, 4, 8, 16),
                        help="CMS order M")
    parser.add_argument("--t-cms", type=float, default=5e-6, help="sample period in s")
    parser.add_argument("--gap", type=int, default=1,
                        help="cycles between the on and off windows beyond M")
    parser.add_argument("--f-low", type=float, default=1.0, help="lower integration limit in Hz")
    parser.add_argument("--circuit", metavar="FILE",
                        help="name = value file from the noise deck with the closed-loop gain "
                             "(gain), the sampling bank in F (bank_f) and the roll-off in Hz "
                             "(fc_hz) at the corner; replaces --fc and --gain")
    parser.add_argument("--bank-samples", type=_count, metavar="N",
                        help="kT/C of the bank from --circuit, taken N times per reading")
    parser.add_argument("--storage-samples", type=_count, metavar="N",
                        help="kT/C of the integrator's offset store from --circuit (storage_f), taken N times")
    parser.add_argument("--fc", type=float, help="hold the roll-off at this frequency in Hz")
    parser.add_argument("--gain", type=float,
                        help="gain from the input to the integrator, for kT/C only (default 8)")
    parser.add_argument("--cap", type=_capacitor, action="append", default=[], metavar="C[:N]",
                        help="capacitor in F sampled N times per reading, repeatable")
    parser.add_argument("--temp-c", type=float, help="temperature in C, needed with kT/C")
    parser.add_argument("--vzero", metavar="SPECTRUM",
                        help="wrdata file, vzero's density as the banks sample it")
    parser.add_argument("--transfer", metavar="SPECTRUM",
                        help="wrdata file, density across the units that move in one transfer at "
                             "this M; it holds their switch noise, so the bank's kT/C is then taken "
                             "for the sample ends and the reset only (--bank-samples 3)")
    parser.add_argument("--hold", metavar="SPECTRUM",
                        help="wrdata file, density of the reading at the ADC's capacitors in HOLD")
    parser.add_argument("--store", metavar="SPECTRUM",
                        help="wrdata file, density across the offset store in auto-zero; replaces "
                             "--storage-samples")
    parser.add_argument("--hold-cycles", type=_count, default=8, metavar="N",
                        help="HOLD cycles, after which the ADC reads")
    parser.add_argument("--walk", action="store_true",
                        help="fit a 1/f^2 term as well and keep it out of K_TH, K_1/f and E, for a "
                             "spectrum whose input node has no dc path in the .noise run")
    return parser


def main(argv=None):
    parser = _parser()
    arguments = parser.parse_args(argv)
    if arguments.circuit and (arguments.fc is not None or arguments.gain is not None):
        parser.error("--circuit gives the roll-off and the gain, so --fc and --gain are not taken")
    if (arguments.bank_samples or arguments.storage_samples) and not arguments.circuit:
        parser.error("--bank-samples and --storage-samples need --circuit")
    if (arguments.cap or arguments.bank_samples or arguments.storage_samples) and arguments.temp_c is None:
        parser.error("kT/C (--cap, --bank-samples, --storage-samples) needs --temp-c")
    own = [name for name in INTEGRATOR_TERMS if getattr(arguments, name)]
    if own and not arguments.circuit:
        parser.error(f"--{own[0]} needs --circuit for the hold gain")
    if arguments.store and arguments.storage_samples:
        parser.error("--store measures what --storage-samples estimates, so only one is taken")

    fc, gain, capacitors = arguments.fc, arguments.gain, list(arguments.cap)
    try:
        hold_gain = None
        if arguments.circuit:
            names = CIRCUIT_FIGURES + (("storage_f",) if arguments.storage_samples else ())
            names += ("hold_gain",) if own else ()
            circuit = read_figures(arguments.circuit, names)
            hold_gain = circuit.get("hold_gain")
            fc, gain = circuit["fc_hz"], circuit["gain"]
            if arguments.bank_samples:
                capacitors.append((circuit["bank_f"], arguments.bank_samples))
            if arguments.storage_samples:
                capacitors.append((circuit["storage_f"], arguments.storage_samples))
        spectrum = read_spectrum(arguments.spectrum)
        excitation_on = read_spectrum(arguments.exc_on) if arguments.exc_on else None
        sampled = {name: read_spectrum(getattr(arguments, name))
                   for name in ("vzero",) + INTEGRATOR_TERMS if getattr(arguments, name)}
        result = estimate(
            spectrum, arguments.m, t_cms=arguments.t_cms, gap=arguments.gap,
            f_low=arguments.f_low, fc=fc, excitation_on=excitation_on,
            gain=8.0 if gain is None else gain, capacitors=capacitors,
            temperature_c=arguments.temp_c, walk=arguments.walk, hold_gain=hold_gain,
            hold_cycles=arguments.hold_cycles, **sampled)
    except (SpectrumError, ValueError) as error:
        print(f"noise: error: {error}", file=sys.stderr)
        return 1

    # terms that were not asked for are left out rather than printed as zero
    figures = [
        ("noise_uv", result.total * 1e6),
        ("cms_uv", result.cms * 1e6),
        ("cms_model_uv", result.cms_model * 1e6),
    ]
    if result.excitation is not None:
        figures.append(("exc_uv", result.excitation * 1e6))
    if result.ktc is not None:
        figures.append(("ktc_uv", result.ktc * 1e6))
        figures.append(("ktc_gain", 8.0 if gain is None else gain))
        figures += [(f"ktc_cap{index}_pf", capacitance * 1e12)
                    for index, (capacitance, _) in enumerate(capacitors)]
    for name in ("vzero",) + INTEGRATOR_TERMS:
        if getattr(result, name) is not None:
            figures.append((f"{name}_uv", getattr(result, name) * 1e6))
    if own:
        figures.append(("hold_gain", hold_gain))
    figures += [
        ("k_th", result.fit.k_th),
        ("k_1f", result.fit.k_1f),
        ("e_fit", result.fit.exponent),
        ("e_sigma", result.fit.exponent_sigma),
        ("fc_hz", result.fit.fc),
        ("corner_hz", result.fit.corner),
        ("fit_rms_db", result.fit.rms_db),
        ("k_walk", result.fit.k_walk),
        ("band_low_hz", result.fit.band_low),
        ("band_high_hz", result.fit.band_high),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")

    counted = [text for name, text in COUNTED.items() if getattr(result, name) is not None]
    missing = [text for name, text in COUNTED.items() if getattr(result, name) is None]
    if counted:
        print(f"noise: note: counted beside the PGA: {'; '.join(counted)}", file=sys.stderr)
    if missing:
        print(f"noise: note: not asked for, so left out: {'; '.join(missing)}", file=sys.stderr)
    print(f"noise: note: left out: {ALWAYS_LEFT_OUT}", file=sys.stderr)
    if result.fit.corner < spectrum.frequency[0]:
        print(f"noise: note: the 1/f corner lies below {spectrum.frequency[0]:g} Hz, "
              "so e_fit is not determined by the sweep", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
