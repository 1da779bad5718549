from math import pi
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate, signal, special

from tq import budget, loop, mash, modelparams, spice

FREF = 104e6
T_REF = 1 / FREF


def synthetic(kvco=150e6, pump_gain=67e-6, bump=0.0, curvature=0.0):
    """A parameter set of the first-cut loop: straight bands 20 MHz apart, a pump whose charge
    is pump_gain times the lead less Ioff's, with an optional bump in the oscillator's slope at
    0.6 V and a bend in the charge curve."""
    vt = np.linspace(0.2, 1.0, 17)
    shape = 0.1 * np.sqrt(pi) / 2 * special.erf((vt - 0.6) / 0.1)
    rise = kvco * ((vt - 0.6) + bump * shape)
    p = dict(vdd=1.2, vdd_osc=1.5, temp_c=27.0, fref_hz=FREF, window_v=[0.35, 0.85],
             vtune_clamp_v=[0.1, 1.1], osc_vtune_v=list(vt))
    for band in range(32):
        p[f"osc_band_{band:02d}_hz"] = list(4.53e9 + band * 20e6 + rise)
    p.update(osc_tc_per_k=-50e-6, osc_start_s=20e-9, hold_v=0.6, hold_tau_s=1e-6,
             lf_r1_ohm=32e3, lf_c1_f=50e-12, lf_c2_f=1.0e-12, lf_r3_ohm=20e3, lf_c3_f=0.5e-12)
    vout = np.linspace(0.25, 0.95, 9)
    p.update(cp_vout_v=list(vout), cp_iup_a=[67e-6] * 9, cp_idn_a=[67e-6] * 9, cp_ioff_a=[10e-6] * 9)
    leads = np.linspace(-0.5e-9, 3e-9, 36)
    p.update(cp_lead_s=list(leads), cp_charge_vout_v=[0.35, 0.6, 0.85], pfd_reset_s=200e-12,
             div_delay_s=300e-12, div_modulus=list(range(20, 28)), div_modulus_delay_s=[300e-12] * 8)
    up = pump_gain * leads + curvature * (leads - 1.5e-9) ** 2
    charge = np.where(leads > 0, up, 67e-6 * leads) - 10e-6 * T_REF
    for k in range(3):
        p[f"cp_charge_c_{k}"] = list(charge)
    return p


def parts(params):
    values = budget.checked(params)
    return values, budget.Tuning(values), budget.Pump(values)


# LOOP AND PEAKING

def test_first_cut_peaks_as_the_loop_model():
    values, tuning, pump = parts(synthetic())
    result = budget.peaking(values, tuning, pump)
    assert result["peaking_db"] == pytest.approx(0.72, abs=0.05)
    assert result["peaking_kvco_mhz_v"] == pytest.approx(150, rel=0.01, abs=0)
    assert result["peaking_pump_gain_ua"] == pytest.approx(67, rel=0.01, abs=0)


def test_peaking_takes_the_local_slope_not_the_chord():
    # a dip to half the gain around hold_v, which a chord across the window would hardly see
    values, tuning, pump = parts(synthetic(bump=-0.5))
    result = budget.peaking(values, tuning, pump)
    assert result["peaking_kvco_mhz_v"] < 0.55 * 150
    assert result["peaking_db"] > 1.05
    model = budget.loop_at(values, 23.5, result["peaking_kvco_mhz_v"] * 1e6, result["peaking_pump_gain_ua"] * 1e-6)
    assert loop.peaking_db(model) == pytest.approx(result["peaking_db"], abs=0.02)


def test_lock_lead_and_gain_of_a_straight_charge_curve():
    values, tuning, pump = parts(synthetic(pump_gain=60e-6))
    lead = pump.lock_lead(0.6)
    assert lead == pytest.approx(10e-6 * T_REF / 60e-6, rel=1e-6, abs=0)
    assert pump.gain(0.6, lead) == pytest.approx(60e-6, rel=1e-6, abs=0)


def test_reachable_voltages_hold_the_residual_and_drift():
    values, tuning, pump = parts(synthetic())
    voltages = budget.reachable_voltages(values, tuning, 16, 4.9e9)
    residual = 0.55 * 20e6 / 150e6
    cold, warm = 50e-6 * 4.9e9 * 67 / 150e6, 50e-6 * 4.9e9 * 58 / 150e6
    assert voltages[0] == pytest.approx(0.6 - residual - cold, abs=1e-4)
    assert voltages[-1] == pytest.approx(0.6 + residual + warm, abs=1e-4)


# FRACTIONAL SPURS

def test_one_tone_of_known_charge_gives_the_loop_equation():
    model = loop.Loop(icp=60e-6, kvco=2 * pi * 150e6, n_ratio=23.5)
    cycles = 1 << 14
    f_tone = 64 * FREF / cycles
    charge = 0.1e-15
    k = np.arange(cycles)
    departure = charge / 60e-6 * np.sin(2 * pi * f_tone * k / FREF)
    timing = budget.lo_timing(np.zeros(cycles), departure, model, FREF)
    offset, dbc, found = budget.worst_spur(timing, FREF, 23.5 * FREF)
    expected = 20 * np.log10(pi * 23.5 * FREF * charge / 60e-6 * abs(model.closed_loop(f_tone)))
    assert found
    assert offset == pytest.approx(f_tone, rel=1e-6, abs=0)
    assert dbc == pytest.approx(expected, abs=0.1)
    _, louder, _ = budget.worst_spur(2 * timing, FREF, 23.5 * FREF)
    assert louder - dbc == pytest.approx(6.02, abs=0.05)


def test_straight_charge_curve_gives_no_spur_near_the_limit():
    values, tuning, pump = parts(synthetic(pump_gain=60e-6))
    row = budget.channel_spur(values, tuning, pump, 2418e6, cycles=1 << 14)
    assert row["lead"] == pytest.approx(10e-6 * T_REF / 60e-6, rel=1e-3, abs=0)
    assert row["dbc"] < -55


def test_bent_charge_curve_raises_the_spurs():
    straight = parts(synthetic(pump_gain=60e-6))
    bent = parts(synthetic(pump_gain=60e-6, curvature=6e3))
    levels = [budget.channel_spur(*p, 2432e6, cycles=1 << 14)["dbc"] for p in (straight, bent)]
    assert levels[1] > levels[0] + 6


def test_excursion_wider_than_the_curve_fails():
    charge = lambda lead: lead
    with pytest.raises(budget.BudgetError):
        budget.static_lead(charge, np.array([-3e-9, 3e-9]), np.array([0.0, 1e-9]))


# JITTER

def test_mash_noise_matches_the_reference_modulator():
    frac = mash.frac_word(0.3171)
    n_ratio = mash.ratio(frac)
    p = mash.sequence(frac, 1 << 17)[1 << 10:]
    phase = 2 * pi * mash.cumulative_phase(p, n_ratio)
    frequency, density = signal.welch(phase - phase.mean(), fs=FREF, nperseg=1 << 12)
    band = (frequency > 2e6) & (frequency < 20e6)
    ratio = density[band] / budget.mash_phase_noise(frequency[band], FREF)
    assert 10 * np.log10(np.mean(ratio)) == pytest.approx(0.0, abs=1.0)


def white_pump_noise(current_density):
    values, tuning, pump = parts(synthetic())
    point = budget.lock_point(values, tuning, pump, 2441e6)
    z = point["loop"].filter_impedance(budget.NOISE_GRID)
    densities = {"pump": current_density * np.abs(z) ** 2}
    silent = dict(isf_rms=0.0, tank_noise=0.0)
    kvco = tuning.slope(point["band"], point["vtune"])
    quiet = np.zeros(len(budget.NOISE_GRID))
    return point, budget.channel_noise(values, point, kvco, silent, densities, 0.0, quiet, (quiet, 0.0))


def test_white_current_noise_reaches_the_lo_through_h():
    point, noise = white_pump_noise(1e-22)
    model = point["loop"]
    n_ratio = point["n_ratio"]
    expected = 1e-22 * (2 * pi * n_ratio / model.icp) ** 2 * np.abs(model.closed_loop(budget.NOISE_GRID)) ** 2
    assert np.allclose(noise["pump"], expected, rtol=1e-6)
    assert noise["oscillator"].max() == 0 and noise["divider"].max() == 0


def test_white_current_noise_integrates_to_the_known_jitter():
    point, noise = white_pump_noise(1e-22)
    model = point["loop"]
    scale = 1e-22 * (2 * pi * point["n_ratio"] / model.icp) ** 2

    def density(log_f):
        f = np.exp(log_f)
        return scale * abs(model.closed_loop(f)) ** 2 * f

    variance, _ = integrate.quad(density, np.log(10e3), np.log(10e6), limit=200)
    expected = np.sqrt(variance) / (2 * pi * point["f_lo"])
    found = budget.measure.rms_jitter(budget.NOISE_GRID, noise["pump"], point["f_lo"], 10e3, 10e6)
    assert found == pytest.approx(expected, rel=0.01, abs=0)


def test_oscillator_noise_from_its_impulse_sensitivity():
    osc = dict(isf_rms=1e12, tank_noise=5e-22)
    # 1e24 * 5e-22 / (2 pi 1 MHz)^2 = 1.27e-11 rad^2/Hz, -112 dBc/Hz at the oscillator
    assert budget.oscillator_phase_noise(np.array([1e6]), osc)[0] == pytest.approx(1.2665e-11, rel=1e-3, abs=0)


def test_noise_groups_add_device_totals_once():
    names = ["frequency", "onoise_n.xcp.xm1.nsg13_lv_nmos", "onoise_n.xcp.xm1.nsg13_lv_nmos_flicker",
             "onoise_n.xbias.xm2.nsg13_lv_pmos", "onoise_n.xlf.xr1.nr1", "onoise_n.xlf.xr1.nr1_body",
             "onoise_rref_sh", "onoise_rref_sh_thermal", "onoise_spectrum"]
    row = [1e5, 3e-7, 2.9e-7, 4e-7, 1e-7, 1e-7, 2e-8, 2e-8, np.sqrt(9e-14 + 16e-14 + 1e-14 + 4e-16)]
    groups = budget.noise_groups(names, np.array([row]))
    assert groups["pump"][0] == pytest.approx(9e-14, rel=1e-6, abs=0)
    assert groups["bias"][0] == pytest.approx(16e-14, rel=1e-6, abs=0)
    assert groups["filter"][0] == pytest.approx(1e-14, rel=1e-6, abs=0)
    assert groups["drivers"][0] == pytest.approx(4e-16, rel=1e-6, abs=0)
    row[-1] *= 1.5
    with pytest.raises(budget.BudgetError):
        budget.noise_groups(names, np.array([row]))


# PUMP STATES

DUTIES = dict(lead=0.160, reset=0.02, rest=0.82)


def reference_device(transfers, flicker=4e-22, white=1e-24):
    """Noise of one device on vtune in each state, for a drain current noise of the given flicker
    and white densities through the state's transfer."""
    return {s: (h ** 2 * (flicker + white), h ** 2 * flicker, 1.0 if h >= 0 else -1.0) for s, h in transfers.items()}


def test_up_and_offset_from_one_noisy_reference_cancel_in_band():
    # a slow change of the reference moves Iup and Ioff together, so the cycle's mean current moves
    # by D Iup - Ioff, which lock holds at zero
    iup = 63.13e-6
    ioff = DUTIES["lead"] * iup
    transfers = dict(lead=iup - ioff, reset=-ioff, rest=-ioff)
    flicker, white = budget.cycle_noise(DUTIES, reference_device(transfers))
    assert flicker < 1e-12 * 4e-22 * iup ** 2
    expected_white = 1e-24 * sum(DUTIES[s] * h ** 2 for s, h in transfers.items())
    assert white == pytest.approx(expected_white, rel=1e-9, abs=0)

    # 10% more offset leaves exactly its own excess
    transfers = dict(lead=iup - 1.1 * ioff, reset=-1.1 * ioff, rest=-1.1 * ioff)
    flicker, _ = budget.cycle_noise(DUTIES, reference_device(transfers))
    assert flicker == pytest.approx(4e-22 * (0.1 * ioff) ** 2, rel=1e-6, abs=0)

    # the offset's sign swapped in the rest of the cycle would no longer cancel
    swapped = reference_device(dict(lead=iup - ioff, reset=-ioff, rest=ioff))
    flicker, _ = budget.cycle_noise(DUTIES, swapped)
    assert flicker == pytest.approx(4e-22 * (2 * 0.82 * ioff) ** 2, rel=1e-6, abs=0)


def test_mirror_on_up_alone_scales_as_the_duty_squared():
    results = []
    for lead in (0.1, 0.2):
        duties = dict(lead=lead, reset=0.02, rest=0.98 - lead)
        device = reference_device(dict(lead=60e-6, reset=0.0, rest=0.0))
        results.append(budget.cycle_noise(duties, device))
        assert results[-1][0] == pytest.approx(lead ** 2 * 4e-22 * 60e-6 ** 2, rel=1e-9, abs=0)
        assert results[-1][1] == pytest.approx(lead * 1e-24 * 60e-6 ** 2, rel=1e-9, abs=0)
    assert results[1][0] / results[0][0] == pytest.approx(4.0, rel=1e-9, abs=0)
    assert results[1][1] / results[0][1] == pytest.approx(2.0, rel=1e-9, abs=0)


def test_device_without_signs_adds_its_flicker_as_power():
    device = reference_device(dict(lead=3.0, reset=-1.0, rest=-1.0))
    unsigned = {s: (total, part, None) for s, (total, part, _) in device.items()}
    flicker, _ = budget.cycle_noise(DUTIES, unsigned)
    assert flicker == pytest.approx(4e-22 * (0.16 * 9 + 0.02 + 0.82), rel=1e-9, abs=0)
    assert flicker >= budget.cycle_noise(DUTIES, device)[0]
    with pytest.raises(budget.BudgetError):
        budget.cycle_noise(DUTIES, {s: device[s] for s in ("lead", "rest")})


def test_state_duties_of_the_lock_cycle():
    values = dict(fref_hz=FREF, pfd_reset_s=200e-12)
    duties = budget.state_duties(values, 1.5e-9)
    assert duties["lead"] == pytest.approx(1.5e-9 * FREF, rel=1e-6, abs=0)
    assert duties["reset"] == pytest.approx(200e-12 * FREF, rel=1e-6, abs=0)
    assert sum(duties.values()) == pytest.approx(1.0, rel=1e-6, abs=0)
    for lead in (-0.1e-9, 9.5e-9):
        with pytest.raises(budget.BudgetError):
            budget.state_duties(values, lead)


TRANSFER_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
transfer none
out = 5.8686036854e-05
transfer n.xcp.xmnu.nsg13_lv_nmos

out = 5.9259000000e-05
transfer n.xbias.xmnin.nsg13_lv_nmos
out = 5.8215000000e-05
transfer none
out = 5.8686036854e-05
"""


def test_transfers_from_the_noise_deck_log():
    changes = budget.read_transfers(TRANSFER_LOG)
    assert changes["n.xcp.xmnu.nsg13_lv_nmos"] == pytest.approx(0.572963146e-6, rel=1e-6, abs=0)
    assert changes["n.xbias.xmnin.nsg13_lv_nmos"] == pytest.approx(-0.471036854e-6, rel=1e-6, abs=0)


@pytest.mark.parametrize("garble", [
    lambda log: log.rsplit("transfer none", 1)[0],
    lambda log: log.replace("out = 5.8215000000e-05", "out = nan"),
    lambda log: log[:log.rindex("5.8686036854e-05")] + "5.9000000000e-05\n",
    lambda log: log.replace("transfer n.xbias.xmnin", "transfer n.xcp.xmnu"),
    lambda log: ""])
def test_garbled_transfer_log_fails(garble):
    with pytest.raises(budget.BudgetError):
        budget.read_transfers(garble(TRANSFER_LOG))


def test_device_noise_keeps_each_flicker_generator():
    names = ["frequency", "onoise_n.xcp.xm1.nsg13_lv_nmos", "onoise_n.xcp.xm1.nsg13_lv_nmos_flicker",
             "onoise_n.xcp.xm1.nsg13_lv_nmos_flicker", "onoise_n.xcp.xm1.nsg13_lv_nmos_idid",
             "onoise_n.xlf.xr1.nr1", "onoise_n.xlf.xr1.nr1_body 1/f noise", "onoise_n.xlf.xr1.nr1_body thermal noise",
             "onoise_spectrum"]
    row = [1e5, 5e-7, 0.0, 3e-7, 4e-7, 2e-7, 1e-7, np.sqrt(3e-14), np.sqrt(25e-14 + 4e-14)]
    devices = budget.device_noise(names, np.array([row]))
    assert devices["n.xcp.xm1.nsg13_lv_nmos"]["flicker"][0] == pytest.approx(9e-14, rel=1e-6, abs=0)
    assert devices["n.xcp.xm1.nsg13_lv_nmos"]["total"][0] == pytest.approx(25e-14, rel=1e-6, abs=0)
    assert devices["n.xlf.xr1.nr1"]["flicker"][0] == pytest.approx(1e-14, rel=1e-6, abs=0)
    assert devices["n.xlf.xr1.nr1"]["group"] == "filter"
    row[2] = 6e-7
    with pytest.raises(budget.BudgetError):
        budget.device_noise(names, np.array([row]))


def test_raw_file_names_keep_their_spaces(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text("Title: t\nNo. Variables: 3\nNo. Points: 2\nVariables:\n"
                    "\t0\tfrequency\tfrequency grid=3\n\t1\tonoise_n.xlf.xr1.nr1_body 1/f noise\tvoltage-density\n"
                    "\t2\tonoise_spectrum\tvoltage-density\nValues:\n 0\t1e3\n\t2e-8\n\t3e-8\n 1\t1e4\n\t4e-9\n\t5e-9\n")
    names, data = budget.read_raw(path)
    assert names[1] == "onoise_n.xlf.xr1.nr1_body 1/f noise"
    assert data[1, 2] == pytest.approx(5e-9, rel=1e-6, abs=0)
    path.write_text(path.read_text().replace("No. Points: 2", "No. Points: 3"))
    with pytest.raises(budget.BudgetError):
        budget.read_raw(path)


# PUMP NOISE DECK

@pytest.fixture(scope="module")
def pump_tt(tmp_path_factory):
    """The noise deck's devices at tt, at the lock point of the middle channel of the committed
    model tables."""
    params = modelparams.read(spice.ROOT / "model/params/tt.txt")
    values, tuning, pump = parts(params)
    middle = budget.lock_point(values, tuning, pump, budget.CHANNELS_HZ[len(budget.CHANNELS_HZ) // 2])
    devices, duties = budget.pump_devices(values, "tt", tmp_path_factory.mktemp("noise_cp"), middle["vtune"],
                                          middle["lead"])
    return params, middle, devices, duties


def test_deck_shared_reference_moves_up_and_offset_together(pump_tt):
    params, middle, devices, duties = pump_tt
    unit = devices["n.xcp.xmnu.nsg13_lv_nmos"]
    response = unit["response"]
    iup, ioff = (np.interp(middle["vtune"], params["cp_vout_v"], params[name]) for name in ("cp_iup_a", "cp_ioff_a"))
    assert response["lead"] > 0 > response["rest"]
    assert response["lead"] / response["rest"] == pytest.approx(-(iup - ioff) / ioff, rel=0.03, abs=0)
    assert response["reset"] == pytest.approx(response["rest"], rel=0.01, abs=0)

    # in lock the shared flicker leaves the cycle's mean current, 30 dB or more under the old sum
    low = 0
    power = sum(duties[s] * flicker[low] for s, (_, flicker, _) in unit["states"].items())
    assert unit["flicker"][low] < 1e-3 * power


def test_deck_up_source_flicker_scales_as_the_duty_squared(pump_tt):
    _, _, devices, duties = pump_tt
    source = devices["n.xcp.xmpub.nsg13_lv_pmos"]
    assert abs(source["response"]["rest"]) < 1e-4 * source["response"]["lead"]
    total, flicker, _ = source["states"]["lead"]
    assert source["flicker"][0] == pytest.approx(duties["lead"] ** 2 * flicker[0], rel=0.01, abs=0)
    assert source["white"][0] == pytest.approx(duties["lead"] * (total[0] - flicker[0]), rel=0.02, abs=0)


def test_deck_offset_sink_is_the_same_in_every_state(pump_tt):
    _, _, devices, duties = pump_tt
    sink = devices["n.xcp.xmnob.nsg13_lv_nmos"]
    assert sink["response"]["lead"] < 0
    assert sink["response"]["lead"] == pytest.approx(sink["response"]["rest"], rel=0.01, abs=0)
    power = sum(duties[s] * flicker[0] for s, (_, flicker, _) in sink["states"].items())
    assert sink["flicker"][0] == pytest.approx(power, rel=0.01, abs=0)


# PARAMETER FILE

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    modelparams.write(path, synthetic())
    values = budget.checked(modelparams.read(path))
    assert values["osc_table"].shape == (32, 17)
    assert values["cp_charge"].shape == (3, 36)


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "params.txt"
    modelparams.write(path, synthetic())
    text = path.read_text()

    path.write_text(text.replace("lf_r1_ohm 32000", "lf_r1_ohm 32k"))
    with pytest.raises(ValueError):
        budget.checked(modelparams.read(path))

    for cut in ("osc_band_31_hz", "cp_charge_c_2", "hold_v"):
        path.write_text("\n".join(l for l in text.splitlines() if not l.startswith(cut + " ")) + "\n")
        with pytest.raises(budget.BudgetError):
            budget.checked(modelparams.read(path))

    params = synthetic()
    params["cp_lead_s"] = params["cp_lead_s"][5:]
    with pytest.raises(budget.BudgetError):
        budget.checked(params)
    params = synthetic()
    params["osc_band_07_hz"] = params["osc_band_07_hz"][::-1]
    with pytest.raises(budget.BudgetError):
        budget.checked(params)
    params = synthetic()
    params["cp_charge_c_1"] = params["cp_charge_c_1"][:-1]
    with pytest.raises(budget.BudgetError):
        budget.checked(params)


def test_unknown_part_fails(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.estimate(synthetic(), "tt", tmp_path, parts=("spur",))


def test_folded_noise_comes_from_the_bend_of_the_charge_curve():
    levels = []
    for curvature in (0.0, 6e3):
        values, tuning, pump = parts(synthetic(pump_gain=60e-6, curvature=curvature))
        point = budget.lock_point(values, tuning, pump, 2432e6)
        levels.append(budget.folded_noise(values, pump, point, cycles=1 << 13).mean())
    assert levels[0] < 1e-3 * levels[1]


# DIVIDER DELAY BY MODULUS

def p0_step(step=10e-12):
    """Synthetic parameters whose divided edge comes step later while p0 is high."""
    params = synthetic()
    params["div_modulus_delay_s"] = [300e-12 + step * (m & 1) for m in params["div_modulus"]]
    return params


def band_jitter(timing, model, low=10e3, high=10e6):
    """Rms in band of an edge-time sequence at the reference rate after the closed loop, from the
    whole record's periodogram."""
    spectrum = np.fft.rfft(timing - timing.mean()) / len(timing)
    frequency = np.fft.rfftfreq(len(timing), T_REF)
    band = (frequency >= low) & (frequency <= high)
    return np.sqrt(np.sum(2 * np.abs(spectrum[band] * model.closed_loop(frequency[band])) ** 2))


@pytest.mark.parametrize("f_lo", [2400e6, 2441e6])
def test_delay_that_follows_p0_gives_its_known_jitter(f_lo):
    values, tuning, pump = parts(p0_step())
    point = budget.lock_point(values, tuning, pump, f_lo)
    _, found = budget.modulus_noise(values, point)

    # a longer record of the bare p0 sequence, from another start
    p = mash.sequence(point["frac"], 3 << 16, 23)[1 << 16:]
    expected = band_jitter(10e-12 * (p & 1).astype(float), point["loop"])
    assert expected > 0.2e-12
    assert found == pytest.approx(expected, rel=0.1, abs=0)

    # the delay lands on the edge of the period it starts, as the cell samples p0 there
    excursion, delay = budget.mash_edges(values, point, 64)
    p = mash.sequence(point["frac"], budget.SPUR_SKIP + 65, 23)[budget.SPUR_SKIP:]
    assert np.allclose(delay + 10e-12 * np.mean(p[1:] & 1), 10e-12 * (p[1:] & 1), rtol=0, atol=1e-18)


def test_delay_without_spread_adds_nothing():
    values, tuning, pump = parts(synthetic())
    point = budget.lock_point(values, tuning, pump, 2400e6)
    noise, found = budget.modulus_noise(values, point)
    assert found < 1e-18 and noise.max() < 1e-30


def test_delay_that_follows_p0_raises_the_spur_of_a_straight_curve():
    plain = parts(synthetic(pump_gain=60e-6))
    stepped = parts(p0_step())
    rows = [budget.channel_spur(*p, 2400e6, cycles=1 << 14) for p in (plain, stepped)]
    assert rows[0]["dbc"] < -55 and rows[0]["modulus_dbc"] == -np.inf or rows[0]["modulus_dbc"] < -150
    assert rows[1]["modulus_dbc"] > -70
    assert rows[1]["dbc"] >= rows[1]["modulus_dbc"] - 1


def test_cell_means_keep_the_power_of_a_tone():
    frequency = np.arange(1, 4097) * FREF / 8192
    density = np.full(len(frequency), 1e-20)
    tone = np.argmin(np.abs(frequency - 8e6))
    density[tone] = 1e-12
    grid = budget.cell_means(frequency, density)
    edges = np.sqrt(budget.NOISE_GRID[1:] * budget.NOISE_GRID[:-1])
    cell = np.searchsorted(edges, frequency[tone])
    width = edges[cell] - edges[cell - 1]
    assert grid[cell] * width == pytest.approx(1e-12 * FREF / 8192, rel=0.1, abs=0)
    assert grid[0] == pytest.approx(1e-20, rel=1e-6, abs=0)


# SOURCES THROUGH THE LOOP

def silent_noise(values, point, tuning, osc=None, stage=0.0):
    quiet = np.zeros(len(budget.NOISE_GRID))
    osc = osc or dict(isf_rms=0.0, tank_noise=0.0)
    kvco = tuning.slope(point["band"], point["vtune"])
    return budget.channel_noise(values, point, kvco, osc, {}, stage, quiet, (quiet, 0.0))


def test_divider_stages_give_their_known_white_edge_jitter():
    values, tuning, pump = parts(synthetic())
    point = budget.lock_point(values, tuning, pump, 2441e6)
    model = point["loop"]
    stage = 100e-15
    noise = silent_noise(values, point, tuning, stage=stage)["divider"]

    # twelve CMOS stages of 100 fs each give every divided edge sqrt(12) x 100 fs of white timing
    # noise, whose one-sided density at the reference rate is 2 sigma^2 / fref
    edge = np.sqrt(12) * stage

    def density(log_f):
        f = np.exp(log_f)
        return 2 * edge ** 2 / FREF * abs(model.closed_loop(f)) ** 2 * f

    variance, _ = integrate.quad(density, np.log(10e3), np.log(10e6), limit=200)
    found = budget.measure.rms_jitter(budget.NOISE_GRID, noise, point["f_lo"], 10e3, 10e6)
    assert found == pytest.approx(np.sqrt(variance), rel=0.02, abs=0)


def test_oscillator_noise_reaches_the_lo_at_a_quarter_and_is_held_down_in_band():
    values, tuning, pump = parts(synthetic())
    point = budget.lock_point(values, tuning, pump, 2441e6)
    osc = dict(isf_rms=1e12, tank_noise=5e-22)
    noise = silent_noise(values, point, tuning, osc=osc)["oscillator"]
    free = osc["isf_rms"] ** 2 * osc["tank_noise"] / (2 * pi * budget.NOISE_GRID) ** 2

    # at 20 MHz the loop has let go, and the LO has a quarter of the oscillator's phase noise
    assert noise[-1] / free[-1] == pytest.approx(0.25, rel=0.02, abs=0)

    # below 10 kHz the loop removes it as 1 - H
    low = budget.NOISE_GRID < 10e3
    suppression = np.abs(1 - point["loop"].closed_loop(budget.NOISE_GRID[low])) ** 2
    assert np.allclose(noise[low], free[low] / 4 * suppression, rtol=0.01, atol=0)
    assert np.all(noise[low] < 1e-3 * free[low])


# IMPULSE SENSITIVITY

def fake_oscillator(isf, f_osc=4.88e9, step=0.5e-12):
    """ngspice's part of oscillator_noise: a sine whose phase jumps by isf(phase) times each
    kick's charge, and a flat noise current across the tank."""
    def run(deck, folder, name, timeout=None):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        if name == "isf":
            space = budget.KICK_CYCLES / f_osc
            kicks = budget.TSETTLE + budget.KICK_EDGE + budget.KICK_WIDTH / 2 + space * np.arange(budget.KICKS)
            # the deck's PULSE has two edges of KICK_EDGE around a flat top of KICK_WIDTH
            charge = budget.KICK_CURRENT * (budget.KICK_WIDTH + budget.KICK_EDGE)
            t = np.arange(0.0, kicks[-1] + 2e-9, step)
            phase = 2 * pi * f_osc * t
            for kick in kicks:
                at = (f_osc * kick) % 1.0
                phase = phase + (t >= kick) * isf(at) * charge
            np.savetxt(folder / "isf.txt", np.column_stack([t, np.sin(phase)]))
        else:
            frequency = np.linspace(0.9 * f_osc, 1.1 * f_osc, 21)
            rows = "".join(f" {k}\t{f:.9e}\n\t{np.sqrt(5e-22):.9e}\n" for k, f in enumerate(frequency))
            (folder / "noise_osc.raw").write_text(
                "Title: fake\nNo. Variables: 2\nNo. Points: 21\nVariables:\n\t0\tfrequency\tfrequency\n"
                "\t1\tinoise_spectrum\tcurrent-density\nValues:\n" + rows)
        return ""
    return run


def test_impulse_sensitivity_from_kicks_of_known_charge(monkeypatch, tmp_path):
    isf = lambda at: 2e12 * np.cos(2 * pi * at + 0.3)
    monkeypatch.setattr(budget.spice, "bench_deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(budget.spice, "run", fake_oscillator(isf))
    found = budget.oscillator_noise("tt", tmp_path / "a", 16, 0.6, 4.88e9)
    assert found["isf_rms"] == pytest.approx(2e12 / np.sqrt(2), rel=0.03, abs=0)
    assert found["tank_noise"] == pytest.approx(5e-22, rel=1e-3, abs=0)

    # twice the kick current moves every phase twice as far, which leaves the sensitivity
    monkeypatch.setattr(budget, "KICK_CURRENT", 2 * budget.KICK_CURRENT)
    again = budget.oscillator_noise("tt", tmp_path / "b", 16, 0.6, 4.88e9)
    assert again["isf_rms"] == pytest.approx(found["isf_rms"], rel=0.01, abs=0)


# DIVIDER STAGE

def test_stage_jitter_from_a_white_current_over_the_rise(monkeypatch, tmp_path):
    vdd = spice.corner_vdd("tt")
    density, current = 4e-22, 100e-6

    def run(deck, folder, name, timeout=None):
        folder = Path(folder)
        frequency = np.geomspace(1e7, 1e11, 41)
        np.savetxt(folder / "noise_div.txt", np.column_stack([frequency, np.full(41, np.sqrt(density))]))
        t = np.linspace(0, 1e-9, 1001)
        wave = vdd * np.clip((t - 0.3e-9) / 0.2e-9, 0, 1)
        supply = -current * ((t > 0.3e-9) & (t < 0.5e-9))
        np.savetxt(folder / "noise_div_tran.txt", np.column_stack([t, wave, t, supply]))
        return ""

    monkeypatch.setattr(budget.spice, "bench_deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(budget.spice, "run", run)
    found = budget.divider_jitter("tt", tmp_path)

    # a one-sided white density S over the 20 to 80% rise T leaves S T / 2 of charge variance
    rise = 0.6 * 0.2e-9
    assert found == pytest.approx(np.sqrt(density * rise / 2) / current, rel=0.02, abs=0)


def test_jitter_total_carries_the_delay_by_modulus(monkeypatch, tmp_path):
    monkeypatch.setattr(budget, "CHANNELS_HZ", np.array([2400e6, 2441e6, 2483.5e6]))
    monkeypatch.setattr(budget, "oscillator_noise", lambda *args: dict(isf_rms=1.0, tank_noise=1e-40))
    silent = {group: np.zeros(len(budget.NOISE_GRID)) for group in budget.GROUPS}
    monkeypatch.setattr(budget, "vtune_noise", lambda *args: silent)
    monkeypatch.setattr(budget, "divider_jitter", lambda *args: 0.0)
    values, tuning, pump = parts(p0_step())
    out = budget.jitter(values, "tt", tmp_path, tuning, pump)
    shares = sum(out[f"jitter_{name}_ps"] ** 2 for name in budget.SOURCES)
    assert out["jitter_modulus_ps"] ** 2 > 0.3 * shares
    assert out["jitter_rms_ps"] ** 2 == pytest.approx(shares, rel=0.05, abs=0)
    assert out["jitter_without_modulus_ps"] < out["jitter_rms_ps"]
