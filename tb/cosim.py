"""Trim register on the channel model"""

from pathlib import Path

from model.characterise import characterise, compile_model, signoff_bench, write_card
from trim.measure import fit_tone
from trim.model_device import ModelDevice
from trim.spice_device import MODEL_FIXTURE, RECORD_OPTIONS, nominal_codes, run_ngspice
from trim.wrdata import read_series

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tb" / "cosim_top.sv", ROOT / "rtl" / "trim_register.sv"]

TONE_HZ = 300e3
WRITTEN_GAIN = 40
WRITE_US = 150
STOP_US = 300
BEFORE_S = (60e-6, 140e-6)
AFTER_S = (200e-6, 300e-6)
GAIN_TOLERANCE = 0.01
PIN_TOLERANCE = 0.05
CODE_PINS = [f"gc{bit}" for bit in range(6)] + [f"fc{bit}" for bit in range(4)]


def deck(card, osdi, register, vdd):
    drives = "\n".join(f"r{pin} {pin}_out {pin} 1k" for pin in CODE_PINS)
    # d_cosim takes the first node of a vector as its most significant bit
    digital = " ".join(f"{pin}_d" for pin in reversed(CODE_PINS))
    analog = " ".join(f"{pin}_out" for pin in reversed(CODE_PINS))
    options = "\n".join(RECORD_OPTIONS)
    return f"""* Trim register on the channel model
.include "{card}"
.include "{MODEL_FIXTURE}"
.param vdd={vdd:g} spread=1
vdd vdd 0 {{vdd}}
iprim 0 ip dc 0 sin(0 1 {TONE_HZ:g})

* bus clock, 50 MHz
* The clock runs only in bursts around reset and the write, because every edge forces an
* analog time point, and the register's outputs do not move between bus transfers.
vburst_reset clock burst pulse(0 {{vdd}} 0 1n 1n 9n 20n 16)
vburst_write burst 0 pulse(0 {{vdd}} {WRITE_US - 0.1:g}u 1n 1n 9n 20n 16)
aclock [clock] [clock_d] clock_bridge
.model clock_bridge adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}})

* register, its outputs on the code pins through 1 kOhm each
aregister [clock_d] [{digital}] register
.model register d_cosim simulation="ivlng" sim_args=["{register}"]
acodes [{digital}] [{analog}] code_bridge
.model code_bridge dac_bridge(out_low=0 out_high={{vdd}} t_rise=1n t_fall=1n)
{drives}

.control
pre_osdi {osdi}
{options}
tran 10n {STOP_US}u 0 30n
wrdata cosim.txt v(outp)-v(outn) {' '.join(f'v({pin})' for pin in CODE_PINS)}
.endc
.end
"""


def amplitude(time, value, window):
    inside = (time >= window[0]) & (time <= window[1])
    return fit_tone(time[inside], value[inside], TONE_HZ).amplitude


def within(name, measured, expected, tolerance):
    """One check: measured within tolerance (relative) of expected."""
    error = measured / expected - 1
    passed = abs(error) <= tolerance
    print(f"logic: cosim {name}: {measured:.5g} against {expected:.5g} ({error:+.2%}){'' if passed else ', failed'}",
          flush=True)
    return passed


def channel_cosim(folder, compile_register):
    """Checks and failures of the register driving the model's code pins with a 300 kHz tone running."""
    folder = Path(folder) / "cosim"
    folder.mkdir(parents=True, exist_ok=True)
    bench = signoff_bench()
    vdd = bench.vdd
    gain, corner = nominal_codes()

    # build the model and the register
    print("logic: cosim, characterising the model", flush=True)
    osdi = compile_model(folder)
    card = write_card(characterise(bench.conditions(), folder / "blocks", (gain, corner)),
                      folder / "model.spice", "Ortblend model for the register co-simulation")
    register = compile_register(folder, "cosim_top", SOURCES,
                                [f"-Pcosim_top.WRITE_US={WRITE_US}", f"-Pcosim_top.WRITTEN_GAIN={WRITTEN_GAIN}"])

    # run the register and the channel together
    print(f"logic: cosim, writing gain code {WRITTEN_GAIN} at {WRITE_US} us", flush=True)
    run_ngspice(deck(card, osdi, register, vdd), folder, "cosim")
    time, output, *pins = read_series(folder / "cosim.txt", 1 + len(CODE_PINS))

    # expected gains from the model's own law at static codes
    static = ModelDevice(card, osdi, folder / "static", vdd=vdd, codes=(gain, corner))
    before = abs(static.gain_at(TONE_HZ))
    static.set_codes(WRITTEN_GAIN, corner)
    after = abs(static.gain_at(TONE_HZ))

    passed = [
        within(f"300 kHz gain at reset (gc {gain})", amplitude(time, output, BEFORE_S), before, GAIN_TOLERANCE),
        within(f"300 kHz gain after the write (gc {WRITTEN_GAIN})", amplitude(time, output, AFTER_S), after,
               GAIN_TOLERANCE),
    ]
    final = {"gc": WRITTEN_GAIN, "fc": corner}
    for pin, level in zip(CODE_PINS, pins):
        bit = final[pin[:2]] >> int(pin[2:]) & 1
        error = abs(level[-1] - bit * vdd)
        passed.append(error <= PIN_TOLERANCE)
        if not passed[-1]:
            print(f"logic: cosim pin {pin} ends at {level[-1]:.3f} V, bit {bit} expected", flush=True)
    print(f"logic: cosim, gain ratio {after / before:.4f} by the law, "
          f"{amplitude(time, output, AFTER_S) / amplitude(time, output, BEFORE_S):.4f} in the run", flush=True)
    return len(passed), passed.count(False)
