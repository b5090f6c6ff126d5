"""Estimate of the error from halving M5's V4 input capacitor (design review R8).

With the capacitor halved, M5's total gate capacitance falls from Ct to Ct' = Ct - C/2, so its
gate moves by Ct/Ct' more per unit of its own current's logarithm, and V4 reaches it with half the
weight. In units of the reset current, with r = Ct'/Ct, the outputs become

    ln I1 = 2 r ln Ip - (1/2) ln I4
    ln I3 = r ln Ip + ln In - (3/4) ln I4
    ln I2 = 2 ln In - ln I4

against ln I1 = 2 ln Ip - ln I4 and ln I3 = ln Ip + ln In - ln I4 in the sound loop. The loop
settles where the mean of T = I1 + I2 - 2 I3 over a period equals I4, which is I_out. The split
follows Ip - In = Iin and Ip In = Iq^2, with Iq the class-AB bias current.
"""

import argparse
import math


def mean_t(iout, irms, iq, r, halved, points=2000):
    """Mean of T over one period, all currents in units of the reset current."""
    total = 0.0
    for k in range(points):
        iin = math.sqrt(2) * irms * math.sin(2 * math.pi * (k + 0.5) / points)
        ip = iin / 2 + math.sqrt(iin * iin / 4 + iq * iq)
        in_ = ip - iin
        if halved:
            i1 = math.exp(2 * r * math.log(ip) - 0.5 * math.log(iout))
            i3 = math.exp(r * math.log(ip) + math.log(in_) - 0.75 * math.log(iout))
        else:
            i1 = ip * ip / iout
            i3 = ip * in_ / iout
        i2 = in_ * in_ / iout
        total += i1 + i2 - 2 * i3
    return total / points


def settle(irms, iq, r, halved):
    """I_out at which the mean of T equals I_out, by bisection on the logarithm."""
    low, high = irms / 100, irms * 100
    for _ in range(200):
        middle = math.sqrt(low * high)
        if mean_t(middle, irms, iq, r, halved) > middle:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--unit", type=float, default=6.3, help="input capacitor, fF")
    parser.add_argument("--rest", type=float, default=3.9, help="gate, drain and switch, fF")
    parser.add_argument("--reset", type=float, default=2.0, help="reset current, nA")
    parser.add_argument("--bias", type=float, default=0.5, help="class-AB bias current, nA")
    arguments = parser.parse_args()

    # Compute the capacitance ratio
    total = 2 * arguments.unit + arguments.rest
    r = (total - arguments.unit / 2) / total
    print(f"halved_estimate: Ct = {total:.2f} fF, Ct'/Ct = {r:.4f}")

    # Settle the loop with and without the fault at each input
    for irms in [1.0, 10.0, 20.0]:
        scale = arguments.reset
        sound = settle(irms / scale, arguments.bias / scale, r, False) * scale
        faulty = settle(irms / scale, arguments.bias / scale, r, True) * scale
        print(f"irms {irms:4.1f} nA: sound {sound:7.3f} nA, halved {faulty:7.3f} nA, "
              f"error {100 * (faulty - irms) / irms:+.1f} %")


if __name__ == "__main__":
    main()
