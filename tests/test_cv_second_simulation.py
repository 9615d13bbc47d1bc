"""One point of the cv bench's cycle-averaged capacitance against a transient of the same cell."""


import pytest

from arlo_bank import sizing
from arlo_bank.measure.cv import amplitude_name, cv as cv_figures
from arlo_bank.sim import Job, Runner
from arlo_bank.sizing.varactor_check import transient_c
from conftest import project_copy

# V on TANK, at the window's top end, where the cycle-averaged C is well above the small-signal one. On SG13G2
# it is the least tenth of a volt that moves C by more than 5 % (0.5 V gives 4.9 %, 0.6 V gives 13 %).
AMPLITUDES = {"sky130": 1.0, "sg13g2": 0.6}


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    copy = project_copy(tmp_path_factory)
    (copy / "build/sg13g2").mkdir(parents=True)
    (copy / "build/sg13g2/sizing.spice").write_text(sizing.sizing_spice(sizing.load_design("sg13g2", copy), "test"))
    return copy


@pytest.mark.parametrize("kit", AMPLITUDES)
def test_cycle_averaged_c_against_a_transient(project, kit):
    amplitude = AMPLITUDES[kit]
    runner = Runner(kit, project)
    corner = runner.setup.corner("tt")
    params = dict(corner.params)
    f_q, vtune_lo, vtune_hi = params["f_q"], params["vtune_lo"], params["vtune_hi"]

    bench = runner.run(Job("benches/cv.sp", "tt", ("varactor",), folder=f"build/sim/{kit}/cv"))
    figures = cv_figures(bench.folder, f_q, vtune_lo, vtune_hi)
    quasi_static = figures[f"ceff_vhi_{amplitude_name(amplitude)}_ff"] * 1e-15
    small_signal = figures["c_vhi_ff"] * 1e-15

    tran = runner.run(Job("benches/cv_tran.sp", "tt", ("varactor",), folder=f"build/sim/{kit}/cv_tran",
                          at=(("tran_amplitude", amplitude), ("tran_vtune", vtune_hi))))
    second = transient_c(tran.folder, f_q) * 1e-15

    print(f"{kit}, C at VTUNE = {vtune_hi} V, {amplitude} V on TANK: quasi-static {quasi_static * 1e15:.1f} fF, "
          f"transient {second * 1e15:.1f} fF, small-signal {small_signal * 1e15:.1f} fF")
    assert second == pytest.approx(quasi_static, rel=0.02)
    # the swing must matter here, or the check would not tell the two methods from the small-signal value
    assert abs(second / small_signal - 1) > 0.05
