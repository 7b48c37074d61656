#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# att_range.py  Reach of the sigma search at the corner
# ------------------------------------------------------------------------------
"""Simulates the generator's output noise and the attenuator's coupling and
load with the DAC on OUT at the corner, then prints the largest sampled
sigma, the code that the search reaches for 256 LSB and the codes that it
has to spare at the ends of its range with the sigma taken 3% off either way.
"""

import resource
import sys
from pathlib import Path

from scripts import mismatch, model_parameters, sampled_sigma
from scripts.mismatch import BenchError


def main():
    try:
        folder = Path(mismatch.setting("SIGNOFF_DIR"))
        header, netlist = mismatch.setting("SIGNOFF_HEADER"), mismatch.setting("SIGNOFF_NETLIST")
        temperature = float(mismatch.setting("SIGNOFF_TEMP"))
        fields = {"HEADER": header, "NETLIST": netlist}
        path, total = model_parameters.run_spectrum(folder, header, netlist, temperature, per_decade=20)
        frequency, density = sampled_sigma.read_spectrum(path)
        values = model_parameters.measure_out(folder, fields, temperature)
        attenuator = sampled_sigma.Attenuator.measured(values)
        sigma_max, code, spare = sampled_sigma.reach(frequency, density, attenuator)
    except (OSError, ValueError, KeyError, BenchError, sampled_sigma.SpectrumError) as error:
        print(f"att_range: {error}", file=sys.stderr)
        return 1

    print("Generator noise and attenuator from ngspice runs of the corner's netlists (schematic, extracted core)")
    print(f"gng_total_v = {total:.5g}")
    for name in ("att_coupling_farad11", "att_farad11", "att_load_farad", "att_dummy_farad", "out_parasitic_farad"):
        print(f"{name.replace('_farad', '_ff')} = {1e15 * values[name]:.2f}")
    print(f"out_bias_mohm = {1e-6 * values['out_bias_ohm']:.4f}")
    print(f"sigma_max_lsb = {sigma_max:.1f}")
    print(f"att_code = {code}")
    print(f"att_spare_codes = {spare}")
    usage = resource.getrusage(resource.RUSAGE_SELF).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"bench_cpu_s = {usage:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
