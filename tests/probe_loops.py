"""A bench's Tian probe lines run on two-pole loops with a known answer."""

import re

import numpy as np

from bhiko import spice

# two inversions round the loop: its closed output impedance is +1 Ohm at 1 Hz
NEGATIVE = "g1 a 0 0 {back} 1m\ng3 0 x a 0 1m\nr3 x 0 1k\ne4 a2 0 x 0 1\ng2 {out} 0 a2 0 1m\n"
# one inversion short, the same magnitudes: -1 Ohm at 1 Hz
POSITIVE = "g1 0 a 0 {back} 1m\ng2 {out} 0 a 0 1m\n"
LOOPS = {"negative": NEGATIVE, "positive": POSITIVE}

# the second pole at 1 MHz, and at 133 kHz for a margin below the rows' limits
SECOND_POLES = {"159p": 159e-12, "1.2n": 1.2e-9}


def probe_margin(bench_text, out, back, loop, dominant="1n", second="159p"):
    """Runs the bench's lines from 'let loop =' to the end of its pm_deg guard, with the probe between out and back."""
    probe = re.search(r"^let loop = .*?^print pm_deg$.*?^end$", bench_text, re.MULTILINE | re.DOTALL).group(0)
    deck = (f"* two poles, 1000 at DC, 1 / (2 pi 1meg {dominant}) and 1 / (2 pi 1k {second})\n"
            f"{LOOPS[loop].format(out=out, back=back)}"
            f"r1 a 0 1meg\nc1 a 0 {dominant}\nr2 {out} 0 1k\n"
            f"c2 {out} 0 {second}\nvprobe {out} {back} dc 0 ac 0\niprobe 0 {out} dc 0 ac 0\n.control\n"
            "set num_threads=1\nalter vprobe ac = 1\nac dec 50 1 100meg\nalter vprobe ac = 0\nalter iprobe ac = 1\n"
            f"ac dec 50 1 100meg\nlet zout = real(ac2.v({out})[0])\nprint zout\n{probe}\n.endc\n.end\n")
    printed = spice.run(deck)
    return printed, spice.values(printed, ["zout"])


def hand_margin(second):
    f = np.logspace(3, 7, 400001)
    gain = 1e3 / (1 + 2j * np.pi * f * 1e-3) / (1 + 2j * np.pi * f * second * 1e3)
    crossing = np.argmin(abs(abs(gain) - 1))
    return 180 + np.degrees(np.angle(gain[crossing]))
