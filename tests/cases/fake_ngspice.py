#!/usr/bin/env python3
import os
import re
import sys

# Stands in for ngspice in the trim tests. Efficiency peaks at body-bias code 11, a deck whose
# name holds FAKE_FAIL ends in a failed run, and one whose name holds FAKE_GARBLE prints a nan.
deck_path = sys.argv[-1]
deck = open(deck_path).read()
if os.environ.get("FAKE_FAIL") and os.environ["FAKE_FAIL"] in deck_path:
    print("Error: unknown subckt: xdut.xarr slice_array_loaded")
    print("ERROR: fatal error in ngspice, exit(1)")
    sys.exit(1)

included = re.findall(r'^\.include "(.+)"', deck, re.M)
if os.environ["SIGNOFF_HEADER"] not in included or os.environ["SIGNOFF_NETLIST"] not in included:
    print("Error: the deck does not include the header and the netlist")
    sys.exit(1)

bits = dict(re.findall(r"\b(code\d|fbb\d)=(\d)", deck))
fbb = sum(int(bits.get(f"fbb{i}", 0)) << i for i in range(4))
code = sum(int(bits.get(f"code{i}", 0)) << i for i in range(5))
window = 8 / 2.44e9
amplitude = 0.7 if code == 31 else 0.35
# The core draws 16.005 mW at code 11.
values = {
    "fund_i": amplitude / 2 * window,
    "fund_q": 0.0,
    "lo_buffer_j": 1.2e-3,
    "slice_array_j": 0.01465 + 0.0002 * abs(fbb - 11),
    "bias_j": 1.55e-4,
    "network_j": 2e-3,
    "lo_high_s": 0.5,
    "decoder_j": 1e-5,
    "en0_v": 1.8,
    "en15_v": 1.8,
    "en30_v": 1.8,
}
values |= {f"plate{slice}_i": 0.35 * window for slice in range(31)}
values |= {f"plate{slice}_q": 0.0 for slice in range(31)}
if os.environ.get("FAKE_GARBLE") and os.environ["FAKE_GARBLE"] in deck_path:
    values["fund_i"] = float("nan")

# Energies are given above as mean powers in watts and scaled by the window here.
print("Note: No compatibility mode selected!")
for name, rest in re.findall(r"^meas tran (\w+) \w+ \S+ (.*)$", deck, re.M):
    span = re.search(r"from=(\S+) to=(\S+)", rest)
    value = values[name]
    text = ""
    if span:
        start, stop = float(span[1]), float(span[2])
        text = f" from=  {start:.6e} to=  {stop:.6e}"
        value *= (stop - start) if name.endswith(("_j", "_s")) else 1
    print(f"{name:<20}=  {value:.6e}{text}")
