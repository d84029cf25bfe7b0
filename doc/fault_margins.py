import numpy as np
from scipy.optimize import fsolve

# operating point of the loop bench's load i6code31 at ff_hot on the schematic (M1, M3, M5, M7)
GM1 = 0.391e-3
GM5 = 1.487e-3
GDS1, GDS3, GDS5, GDS7 = 0.864e-6, 5.14e-6, 47.95e-6, 1.56e-6
CGG5 = 38.1e-15
# loop bench there: unity-gain frequency and margin
UNITY = 113.3e6
MARGIN = 88.5
MILLER = 0.52e-12
# nulling resistor and the output's resistive load are guesses, bracketed below
NULLING = (2.3e3, 2.6e3)
LOAD = 30e-6
# gm of M5 follows the current to a power between square law and weak inversion
POWERS = (0.5, 0.6, 0.75, 1.0)


def gain(frequency, stage):
    """Output over input of the two stages: first-stage output, the Miller capacitor's middle node, output."""
    s = 2j * np.pi * frequency
    nodes = np.array([
        [stage["g1"] + s * stage["cx"] + 1 / stage["rz"], -1 / stage["rz"], 0],
        [-1 / stage["rz"], 1 / stage["rz"] + s * stage["cc"], -s * stage["cc"]],
        [stage["gm5"], -s * stage["cc"], stage["g2"] + s * (stage["cl"] + stage["cc"])],
    ], dtype=complex)
    return np.linalg.solve(nodes, np.array([-stage["gm1"], 0, 0], dtype=complex))[2]


def margin(stage, feedback):
    """Unity-gain frequency and phase margin of feedback times gain, at its last fall through unity."""
    frequencies = np.logspace(4, 10.5, 4000)
    loop = feedback * np.array([gain(frequency, stage) for frequency in frequencies])
    size = np.abs(loop)
    falls = np.where((size[:-1] >= 1) & (size[1:] < 1))[0]
    if not len(falls):
        raise ValueError("the loop never falls through unity")
    index = falls[-1]
    fraction = np.log(size[index]) / np.log(size[index] / size[index + 1])
    phase = np.degrees(np.unwrap(np.angle(loop)))
    lag = phase[0] - (phase[index] + fraction * (phase[index + 1] - phase[index]))
    return frequencies[index] * (frequencies[index + 1] / frequencies[index]) ** fraction, 180 - lag


def fitted(nulling):
    """The stages with the feedback factor and load capacitance that give the bench's figures."""
    stage = dict(g1=GDS1 + GDS3, cx=CGG5 + 20e-15, rz=nulling, cc=MILLER, g2=GDS5 + GDS7 + LOAD, gm1=GM1, gm5=GM5)

    def error(guess):
        found = margin(dict(stage, cl=guess[1] * 1e-12), guess[0])
        return [found[0] / UNITY - 1, (found[1] - MARGIN) / 90]

    feedback, load = fsolve(error, [0.8, 1.0])
    return dict(stage, cl=load * 1e-12), feedback


def main():
    for nulling in NULLING:
        stage, feedback = fitted(nulling)
        print(f"RZ {nulling / 1e3:.1f} kOhm: feedback {feedback:.3f}, load {stage['cl'] * 1e12:.2f} pF")
        for power in POWERS:
            half = dict(stage, gm5=GM5 * 0.5 ** power, g2=stage["g2"] - (GDS5 + GDS7) / 2)
            unity, phase = margin(half, feedback)
            print(f"  sinks halved, gm5 {half['gm5'] * 1e3:.3f} mS: {unity / 1e6:.0f} MHz, {phase:.1f} deg")
        unity, phase = margin(dict(stage, cc=MILLER / 10), feedback)
        print(f"  Miller capacitor a tenth: {unity / 1e6:.0f} MHz, {phase:.1f} deg")


if __name__ == "__main__":
    main()
