import numpy as np
import pytest

import characterise
import measure


def start_waveform(release=1.4e-6, on=1.5e-6, slew=5e6, vdd=5.0):
    """An open-loop wake-up with known phases: en at 1 us, reference at 10 uA after 0.1 us."""
    time = np.linspace(0, 4e-6, 4001)
    reference = np.where(time > 1.1e-6, 10e-6, 0.0)
    pu_gate = np.where(time < release, vdd, vdd - 1.0)
    out = 2.5 + np.clip(time - on, 0, None) * slew
    out = np.minimum(out, 4.9)
    drive = np.where(time < release, 3.6, 2.2)
    drive = np.where(time < 1e-6, vdd, drive)
    return {"time": time, "i(vref)": reference, "v(pu_gate)": pu_gate, "v(out)": out, "v(drive)": drive}


def test_start_phases_known_waveform():
    phases = characterise.start_phases(start_waveform(), 5.0)
    assert phases["t_bias"] == pytest.approx(0.1e-6, abs=2e-9)
    assert phases["t_release"] == pytest.approx(0.4e-6, abs=2e-9)
    # out leaves its start by 50 mV 10 ns after it starts to move at 5 V/us
    assert phases["t_on"] == pytest.approx(0.51e-6, abs=2e-9)
    assert phases["slew_stage"] == pytest.approx(5e6, rel=0.01)
    assert phases["drive_preset"] == pytest.approx(3.6)
    assert phases["drive_floor"] == pytest.approx(2.2)


def test_start_phases_slew_tracks_the_waveform():
    slow = characterise.start_phases(start_waveform(slew=2.5e6), 5.0)
    fast = characterise.start_phases(start_waveform(slew=5e6), 5.0)
    assert fast["slew_stage"] == pytest.approx(2 * slow["slew_stage"], rel=0.01)


def test_start_phases_fail_without_reference_or_release():
    data = start_waveform()
    data["i(vref)"] = -data["i(vref)"]
    with pytest.raises(characterise.SimulationError):
        characterise.start_phases(data, 5.0)
    data = start_waveform()
    data["v(pu_gate)"] = np.full(len(data["time"]), 5.0)
    with pytest.raises(measure.MeasureError):
        characterise.start_phases(data, 5.0)


def ota_sweeps(gm=100e-6, tail=30e-6, g_out=5e-9):
    difference = np.arange(-0.6, 0.6001, 0.005)
    # i_drive is the current into the drive source, minus the OTA's output current
    current = np.clip(gm * difference, -tail, tail)
    level = np.arange(3.4, 3.8001, 0.01)
    return (
        {"v-sweep": difference, "i_drive": current},
        {"v-sweep": level, "i_drive": g_out * (level - 3.6)},
    )


def test_ota_parameters_known_answers():
    transfer, output = ota_sweeps()
    parameters = characterise.ota_parameters(transfer, output)
    assert parameters["gm1"] == pytest.approx(100e-6, rel=0.01)
    assert parameters["i_slew_up"] == pytest.approx(30e-6, rel=0.01)
    assert parameters["i_slew_down"] == pytest.approx(30e-6, rel=0.01)
    assert parameters["g_o1"] == pytest.approx(5e-9, rel=1e-6)


def test_ota_parameters_slew_sides_in_both_orders():
    transfer, output = ota_sweeps()
    difference = transfer["v-sweep"]
    transfer["i_drive"] = np.where(difference < 0, 2 * transfer["i_drive"], transfer["i_drive"])
    parameters = characterise.ota_parameters(transfer, output)
    assert parameters["i_slew_up"] == pytest.approx(60e-6, rel=0.01)
    assert parameters["i_slew_down"] == pytest.approx(30e-6, rel=0.01)
    transfer, output = ota_sweeps()
    transfer["i_drive"] = np.where(difference > 0, 2 * transfer["i_drive"], transfer["i_drive"])
    parameters = characterise.ota_parameters(transfer, output)
    assert parameters["i_slew_up"] == pytest.approx(30e-6, rel=0.01)
    assert parameters["i_slew_down"] == pytest.approx(60e-6, rel=0.01)


def test_ota_parameters_refuse_a_dead_ota():
    transfer, output = ota_sweeps()
    transfer["i_drive"] = np.zeros(len(transfer["v-sweep"]))
    with pytest.raises(characterise.SimulationError):
        characterise.ota_parameters(transfer, output)


def test_common_mode_offset_known_answer():
    level = np.arange(1.7, 4.1001, 0.01)
    gm = 100e-6
    offset = 1e-3 * (level - 2.6)
    # the OTA's output current at balance is -gm times the offset, and i_drive its negative
    balanced = {"v-sweep": level, "i_drive": gm * offset}
    stepped = {"v-sweep": level, "i_drive": gm * offset - gm * 1e-3}
    result = characterise.common_mode(balanced, stepped, 1e-3)
    assert np.allclose(result["common_gm"], gm)
    assert np.allclose(result["common_offset"], offset)


def test_common_mode_refuses_mismatched_or_dead_sweeps():
    level = np.arange(1.7, 4.1001, 0.01)
    balanced = {"v-sweep": level, "i_drive": np.zeros(len(level))}
    with pytest.raises(characterise.SimulationError):
        characterise.common_mode(balanced, {"v-sweep": level + 0.1, "i_drive": np.zeros(len(level))}, 1e-3)
    with pytest.raises(characterise.SimulationError):
        characterise.common_mode(balanced, {"v-sweep": level, "i_drive": np.zeros(len(level))}, 1e-3)


def test_runner_refuses_missing_netlist(tmp_path):
    with pytest.raises(characterise.SimulationError):
        characterise.Runner(str(tmp_path), str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"))


def test_main_needs_a_supply(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(characterise.SimulationError):
        characterise.main(["--header", "x", "--netlist", "y"])


def test_ota_devices_read_from_schematic():
    sizes = characterise.ota_devices()
    assert sizes["xmin1"][:2] == pytest.approx((27e-6, 9e-6))
    assert set(sizes) == set(characterise.OFFSET_PAIRS)


def test_ota_parameters_offset_sign():
    transfer, output = ota_sweeps()
    shifted = dict(transfer)
    # the transfer moved 2 mV to the right crosses zero at +2 mV
    shifted["i_drive"] = np.clip(100e-6 * (transfer["v-sweep"] - 2e-3), -30e-6, 30e-6)
    assert characterise.ota_parameters(shifted, output)["offset"] == pytest.approx(2e-3, rel=0.01)
    shifted["i_drive"] = np.clip(100e-6 * (transfer["v-sweep"] + 2e-3), -30e-6, 30e-6)
    assert characterise.ota_parameters(shifted, output)["offset"] == pytest.approx(-2e-3, rel=0.01)
