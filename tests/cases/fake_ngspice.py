#!/usr/bin/env python3
import os
import re
import sys

# Stands in for ngspice in the trim tests. Efficiency peaks at body-bias code 11, a deck whose
# name holds FAKE_FAIL ends in a failed run, and one whose name holds FAKE_GARBLE prints a nan.
deck_path = sys.argv[-1]
deck = open(deck_path).read()
if os.environ.get("FAKE_FAIL") and os.environ["FAKE_FAIL"] in deck_path:
    print("Error: unknown subckt: xdut.xarr slice_array")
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
values = {
    "fund_i": amplitude / 2 * window,
    "fund_q": 0.0,
    "vdd_w": 0.016 + 0.0002 * abs(fbb - 11),
    "vref_w": 5e-6,
    "lo_buffer_w": 1.2e-3,
    "slice_array_w": 9.5e-3,
    "bias_w": 1.5e-4,
    "decoder_w": 1e-5,
    "en0_v": 1.8,
    "en15_v": 1.8,
    "en30_v": 1.8,
}
if os.environ.get("FAKE_GARBLE") and os.environ["FAKE_GARBLE"] in deck_path:
    values["fund_i"] = float("nan")

print("Note: No compatibility mode selected!")
for name, rest in re.findall(r"^meas tran (\w+) \w+ \S+ (.*)$", deck, re.M):
    span = re.search(r"from=(\S+) to=(\S+)", rest)
    text = f" from=  {float(span[1]):.6e} to=  {float(span[2]):.6e}" if span else ""
    print(f"{name:<20}=  {values[name]:.6e}{text}")
