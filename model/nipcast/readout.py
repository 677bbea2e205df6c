"""Readout model of the Nipcast slice: one column's OUTP - OUTN and its noise.

The transfer follows the charge amplifier of Y. Degerli, "Study and modelling of noise
and design of readout circuits in CMOS active pixel image sensors" (doctoral thesis,
2000), chapter IV, taken fully differential with a crowbar and an offset-compensated
reset. Equation numbers below are the thesis's.
"""

import math

BOLTZMANN = 1.380649e-23
COLUMNS = 16
SIGNAL_UNITS = 4
FEEDBACK_UNITS = 2
CLOCK = 250e-9

# the output is read where the falling XFER gate passes 90 % of the supply
OUTPUT_GATE_SHARE = 0.9

# column slot clocks: AMP_RST and CFR close in 1 to 3, the transfer runs in 5 to 18
RESET_LAST_CLOCK = 3
TRANSFER_LAST_CLOCK = 18

# from the offset storage (AMP_RST and CFR open) to the output sampling edge
OBSERVATION_TIME = (TRANSFER_LAST_CLOCK - RESET_LAST_CLOCK) * CLOCK

INSTANTS = ("signal", "reset", "column_reset", "output")


def kt_over_c(capacitance, temp_k):
    """rms voltage of kT/C (eq. 4.13)."""
    if capacitance <= 0 or temp_k <= 0:
        raise ValueError("kT/C needs a positive capacitance and temperature")
    return math.sqrt(BOLTZMANN * temp_k / capacitance)


def ideal_gain(sampling_cap, feedback_cap):
    """Gain of the charge transfer with an ideal amplifier, Cs/Cf (eq. 4.1 taken differential)."""
    if sampling_cap <= 0 or feedback_cap <= 0:
        raise ValueError("capacitances must be positive")
    return sampling_cap / feedback_cap


def feedback_factor(feedback_cap, sampling_cap, bus_cap):
    """beta = Cf / (Cf + Cs + Cpb) in the transfer, a side of the crowbar (eq. 4.8)."""
    return feedback_cap / (feedback_cap + sampling_cap + bus_cap)


def finite_gain(gain, feedback, dc_gain):
    """Closed-loop gain with a DC gain A0: G / (1 + 1 / (A0 beta)) (eq. 4.7 for large A0)."""
    return gain / (1 + 1 / (dc_gain * feedback))


def reset_gain(feedback_cap, bus_cap):
    """G1 = 1 + Cpb/Cf, the gain from a bus level frozen at the amplifier reset to the output.

    This is the noise gain after reset of section 4.4 (footnote).
    """
    return 1 + bus_cap / feedback_cap


def thermal_noise_power(white, feedback, unity_gain_hz):
    """Output noise power of a white input density through the closed loop (eq. 4.16).

    The loop is first order with its cut-off at beta f_t, whose noise bandwidth is
    pi/2 times the cut-off.
    """
    return white / feedback ** 2 * math.pi / 2 * feedback * unity_gain_hz


def flicker_noise_power(flicker, feedback, unity_gain_hz, observation_s):
    """Output noise power of a 1/f input density above f_min = 1/T_obs (eq. 4.17)."""
    cutoff = feedback * unity_gain_hz
    return flicker / feedback ** 2 / 2 * math.log(1 + (cutoff * observation_s) ** 2)


class Readout:
    """The slice at one corner, from a parameter file's values (parameters.read)."""

    def __init__(self, values):
        self.values = values
        self.vdd = values["vdd"]
        self.neighbours = {}
        for first, second, capacitance in values["couplings"]:
            self.neighbours.setdefault(first, {})[second] = capacitance
            self.neighbours.setdefault(second, {})[first] = capacitance
        for net in ("BUSP", "BUSN", "far_p", "far_n"):
            if net not in self.neighbours:
                raise ValueError(f"couplings hold no capacitance on {net}")
        unit = values["unit_cap"]

        # sampling and feedback capacitors, wiring in parallel included
        self.csig = [SIGNAL_UNITS * unit + self.coupling(sig_top(k), sig_bot(k))
                     for k in range(COLUMNS)]
        self.crst = [SIGNAL_UNITS * unit + self.coupling(rst_top(k), rst_bot(k))
                     for k in range(COLUMNS)]
        self.cf_p = FEEDBACK_UNITS * unit + self.coupling("BUSP", "far_p") + self.coupling("BUSP", "OUTN")
        self.cf_n = FEEDBACK_UNITS * unit + self.coupling("BUSN", "far_n") + self.coupling("BUSN", "OUTP")

        # bus parasitic, Cf taken out of the measured bus capacitance
        self.cpb_p = values["bus_cap_p"] - self.cf_p
        self.cpb_n = values["bus_cap_n"] - self.cf_n
        if self.cpb_p < 0 or self.cpb_n < 0:
            raise ValueError("bus capacitance below Cf: the parameter file does not fit its couplings")

        self.bus_level = values["vcm"] + values["cm_error"]

    def coupling(self, first, second):
        return self.neighbours.get(first, {}).get(second, 0.0)

    # node voltages at the instants that matter
    def levels(self, instant, column, signal, reset, drift, output=0.0):
        """Voltage of every net of the array at an instant of column `column`'s readout.

        signal and reset hold the sampled column levels of the row. drift holds, for each
        column, the move of its floating signal pair at the reset sample and of its floating
        reset pair after SHR opens. output is the OUTP - OUTN of the column under transfer.
        """
        vdd, bus = self.vdd, self.bus_level
        vos = self.values["ota_vos"]
        busp, busn = bus + vos / 2, bus - vos / 2
        vcms_on = self.values["vcm"] + self.values["vcms_offset"]
        level = {"VSS": 0.0, "VDD": vdd, "BUSP": busp, "BUSN": busn}
        lines = dict.fromkeys(("SHS_TOP", "SHS_BUS", "SHS", "SHR_TOP", "SHR_BUS", "SHR",
                               "AMP_RST", "FB", "CFR"), 0.0)
        lines["FB_N"] = vdd
        for k in range(COLUMNS):
            lines[f"XFER{k}"] = 0.0
        sampling = instant in ("signal", "reset")

        # control lines; the line whose edge makes the instant stands at half supply
        if instant == "signal":
            lines.update(SHS_BUS=vdd / 2, SHS=vdd, SHR_TOP=vdd, AMP_RST=vdd, FB=vdd, FB_N=0.0)
        elif instant == "reset":
            lines.update(SHR_BUS=vdd / 2, SHR=vdd, AMP_RST=vdd, FB=vdd, FB_N=0.0)
        elif instant == "column_reset":
            lines.update(AMP_RST=vdd / 2, CFR=vdd / 2)
        else:
            lines.update(FB=vdd, FB_N=0.0)
            lines[f"XFER{column}"] = OUTPUT_GATE_SHARE * vdd
        level.update(lines)

        # outputs and far plates
        if instant == "output":
            level.update(OUTP=bus + output / 2, OUTN=bus - output / 2)
            level.update(far_p=level["OUTN"], far_n=level["OUTP"])
        else:
            level.update(OUTP=busn, OUTN=busp)
            if instant == "column_reset":
                level.update(far_p=bus, far_n=bus)
            else:
                level.update(far_p=busp, far_n=busn)
        # VCMS_EN is low in every column slot, and the keeper holds VCMS on VCM
        level["VCMS"] = vcms_on if sampling else self.values["vcm"]

        # columns and plates
        for k in range(COLUMNS):
            mean = crowbar_level(self.csig[k], self.crst[k], signal[k], reset[k])
            float_signal, float_reset = drift[k]
            level[f"COL{k}"] = signal[k] if instant == "signal" else reset[k]
            if instant == "signal":
                level[sig_top(k)], level[sig_bot(k)] = busp, signal[k]
                level[rst_top(k)], level[rst_bot(k)] = vcms_on, reset[k]
            elif instant == "reset":
                level[sig_top(k)] = busp + float_signal
                level[sig_bot(k)] = signal[k] + float_signal
                level[rst_top(k)], level[rst_bot(k)] = busn, reset[k]
            elif k < column or (k == column and instant == "output"):
                level[sig_top(k)], level[rst_top(k)] = busp, busn
                level[sig_bot(k)] = level[rst_bot(k)] = mean
            else:
                level[sig_top(k)] = busp + float_signal
                level[sig_bot(k)] = signal[k] + float_signal
                level[rst_top(k)] = busn + float_reset
                level[rst_bot(k)] = reset[k] + float_reset
        return level

    def coupled_charge(self, net, excluded, before, after):
        """Charge pushed onto a net through its couplings: sum of C (V_after - V_before)."""
        total = 0.0
        for other, capacitance in self.neighbours.get(net, {}).items():
            if other in excluded:
                continue
            if other not in before:
                raise ValueError(f"no level for net {other} next to {net}")
            total += capacitance * (after[other] - before[other])
        return total

    def pair_drift(self, k, signal, reset):
        """Move of the floating signal pair by the reset sample, and of the reset pair after SHR.

        A pair floats once its bottom switch opens. Its own switch leaves charge on the bottom
        plate, and the nets around it move (eq. 4.3 for a floating node); the pair moves by that
        charge over its capacitance to everything else. The signal pair is followed to the reset
        edge, the reset pair to its own column reset.
        """
        values, half = self.values, self.vdd / 2
        still = [(0.0, 0.0)] * COLUMNS
        opened = self.levels("signal", k, signal, reset, still)
        opened.update(SHS_BUS=0.0, SHS=half)
        sampled = self.levels("reset", k, signal, reset, still)
        released = dict(sampled, SHR_BUS=0.0, SHR=half)
        column_reset = self.levels("column_reset", k, signal, reset, still)
        drift = []
        for pair, level, before, after in (((sig_top(k), sig_bot(k)), signal[k], opened, sampled),
                                           ((rst_top(k), rst_bot(k)), reset[k], released, column_reset)):
            charge = values["charge_bottom_0"] + values["charge_bottom_slope"] * level
            around = 0.0
            for net in pair:
                charge += self.coupled_charge(net, pair, before, after)
                around += sum(c for other, c in self.neighbours.get(net, {}).items() if other not in pair)
            drift.append(charge / around if around > 0 else 0.0)
        return tuple(drift)

    def row(self, signal, reset):
        """OUTP - OUTN of every column of a row, and each column's terms by name."""
        if len(signal) != COLUMNS or len(reset) != COLUMNS:
            raise ValueError(f"a row has {COLUMNS} signal and {COLUMNS} reset levels")
        drift = [self.pair_drift(k, signal, reset) for k in range(COLUMNS)]
        outputs, terms = [], []
        for k in range(COLUMNS):
            output, parts = self.column(k, signal, reset, drift)
            outputs.append(output)
            terms.append(parts)
        return outputs, terms

    def column(self, k, signal, reset, drift):
        values = self.values
        csig, crst, cf_p, cf_n = self.csig[k], self.crst[k], self.cf_p, self.cf_n
        mean = crowbar_level(csig, crst, signal[k], reset[k])

        # charge transfer, eq. 4.1 and 4.4 for each side of the crowbar
        main = crst / cf_n * (reset[k] - mean) - csig / cf_p * (signal[k] - mean)

        # switch charge on each island (eq. 4.9 to 4.12, taken from block simulations)
        switch_p = values["charge_top"] + values["charge_reset"]
        switch_n = values["charge_top"] + values["charge_reset"]
        switch = switch_p / cf_p - switch_n / cf_n

        # plate and bus couplings: the bus part is frozen at the column reset, the top
        # plate at its sampling edge, and both are read at the output edge
        def coupled(output):
            at_signal = self.levels("signal", k, signal, reset, drift)
            at_reset = self.levels("reset", k, signal, reset, drift)
            at_column_reset = self.levels("column_reset", k, signal, reset, drift)
            at_output = self.levels("output", k, signal, reset, drift, output)
            top_p, top_n = sig_top(k), rst_top(k)
            charge_p = (self.coupled_charge("BUSP", {top_p, "far_p", "OUTN"}, at_column_reset, at_output)
                        + self.coupled_charge(top_p, {"BUSP", sig_bot(k)}, at_signal, at_output))
            charge_n = (self.coupled_charge("BUSN", {top_n, "far_n", "OUTP"}, at_column_reset, at_output)
                        + self.coupled_charge(top_n, {"BUSN", rst_bot(k)}, at_reset, at_output))
            return charge_p / cf_p - charge_n / cf_n

        # coupling is linear in the output, which the cross couplings feed back
        plates_zero = coupled(0.0)
        plates_slope = coupled(1.0) - plates_zero

        # finite gain and offset residue, eq. 4.7 and 4.8 with Vos added to Vbus; ota_vos is
        # the input difference in unity gain, A0 / (1 + A0) of the amplifier's own offset
        noise_gain = ((cf_p + csig + self.cpb_p) / cf_p + (cf_n + crst + self.cpb_n) / cf_n) / 2
        dc_gain = values["ota_gain"]
        residue = -noise_gain * values["ota_vos"] / dc_gain
        loop = 1 + noise_gain / dc_gain - plates_slope
        output = (main + switch + plates_zero + residue) / loop

        closed = 1 + noise_gain / dc_gain
        parts = {
            "transfer": main,
            "finite_gain": main / closed - main,
            "switch_charge": switch / closed,
            "offset_residue": residue / closed,
        }
        parts["plates_and_bus"] = output - sum(parts.values())
        return output, parts

    def common_mode_shift(self):
        """Output common-mode move of a transfer by the charge of CFR and FB on the far plates."""
        far = self.cf_p + sum(c for other, c in self.neighbours["far_p"].items() if other != "BUSP")
        return (self.values["charge_cfr"] + self.values["charge_fb"]) / far

    def noise(self, temp_k, column=0):
        """Noise referred to the column line, rms by contribution, at temp_k.

        The OTA densities and the column noise are those of the noise block simulations.
        """
        values = self.values
        csig, crst, cf = self.csig[column], self.crst[column], (self.cf_p + self.cf_n) / 2
        cpb = (self.cpb_p + self.cpb_n) / 2
        gain = ideal_gain((csig + crst) / 2, cf)
        feedback = feedback_factor(cf, (csig + crst) / 2, cpb)
        unity = values["ota_ugf"]
        white = values["ota_white_noise_temp"]
        flicker = values["ota_flicker_noise_temp"]
        far = cf + sum(c for other, c in self.neighbours["far_p"].items() if other != "BUSP")

        # The amplifier in reset holds the buses in unity gain. Its differential white noise
        # is frozen on both buses when AMP_RST opens, and half of it on each top plate at its
        # bottom-plate sampling edge. Its 1/f part is common to the three instants, so the
        # offset storage cancels it and it is counted in the transfer alone.
        held = thermal_noise_power(white, 1.0, unity)
        parts = {
            "sampling_ktc": math.hypot(kt_over_c(csig, temp_k), kt_over_c(crst, temp_k)),
            "pixel_and_load": values["column_noise_noise_temp"],
            "ota_sampling": math.sqrt(2 * held / 4),
            "ota_transfer_thermal": math.sqrt(thermal_noise_power(white, feedback, unity)) / gain,
            "ota_transfer_flicker": math.sqrt(flicker_noise_power(
                flicker, feedback, unity, OBSERVATION_TIME)) / gain,
            "amplifier_reset": reset_gain(cf, cpb) * math.sqrt(
                2 * kt_over_c(cf + cpb, temp_k) ** 2 + held) / gain,
            "cf_ktc": math.sqrt(2) * kt_over_c(far, temp_k) / gain,
        }
        parts["total"] = math.sqrt(sum(value ** 2 for value in parts.values()))
        return parts


def crowbar_level(csig, crst, signal, reset):
    """Bottom plates joined by the crowbar, with the top plates back on the buses."""
    return (csig * signal + crst * reset) / (csig + crst)


def sig_top(k):
    return f"xcolumn{k}_sig_top"


def sig_bot(k):
    return f"xcolumn{k}_sig_bot"


def rst_top(k):
    return f"xcolumn{k}_rst_top"


def rst_bot(k):
    return f"xcolumn{k}_rst_bot"
