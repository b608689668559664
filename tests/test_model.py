# LNA model tests

import math

import pytest

from lna import model, model_bench

OMEGA = 2 * math.pi * model.CENTRE
FREQUENCIES = (model.CENTRE, 2 * model.CENTRE, model.TONE_SPACING)
THROUGH = model.PiNetwork(shunt_in=0.0, series=1e6, shunt_out=0.0)
NO_DEGENERATION = model.Inductor(henry=0.0, ohms=1e-9)
LD = model.Inductor(henry=6e-9, ohms=0.0)

# Matched input loop, g1 LS / Cgs = 50 ohm, resonant at 2.44 GHz
CGS = 200e-15
LS = model.Inductor(henry=0.5e-9, ohms=0.0)
MATCHED_G1 = 50 * CGS / LS.henry
MATCHED_LG = model.Inductor(henry=1 / (OMEGA ** 2 * CGS) - LS.henry, ohms=0.0)


def circuit(g1, g2=0.0, g3=0.0, cgs=0.0, drain_capacitance=0.0, transfer=1.0,
            output_fraction=1.0, gamma=0.0, source_terms=None, lg=model.Inductor(0.0, 0.0),
            ls=NO_DEGENERATION, ld=LD, r2=0.0, bias=THROUGH, match=THROUGH, supply=0.0,
            kelvin=290.0):
    """Lna and Mode with a core of Cgs, a drain capacitance and a transfer at every model frequency."""
    cores, passives = {}, {}
    for frequency in FREQUENCIES:
        jomega = 2j * math.pi * frequency
        cores[frequency] = model.Core(
            gate_source=jomega * cgs, gate_drain=0.0, gate_shunt=0.0, source_shunt=0.0,
            source_drain=0.0, drain_shunt=jomega * drain_capacitance, body=0.0, transfer=transfer)
        passives[frequency] = model.Passives(bias=bias, match=match, supply=supply)
    lna = model.Lna(lg=lg, ls=ls, ld=ld, r2=r2, passives=passives, kelvin=kelvin)
    mode = model.Mode(g1=g1, g2=g2, g3=g3, output_fraction=output_fraction, gamma=gamma,
                      core=cores, source_terms=source_terms or {})
    return lna, mode


def matched(g1=MATCHED_G1, lg=MATCHED_LG, **settings):
    return circuit(g1, cgs=CGS, lg=lg, ls=LS, **settings)


def dbm(emf_squared):
    """Available power in dBm of a 50 ohm source of EMF amplitude squared."""
    return 10 * math.log10(emf_squared / (8 * 50) / 1e-3)


def textbook_iip3(g1, g2, g3, r):
    """EMF amplitude squared at IIP3 of a resistively degenerated stage, gate driven from 50 ohm."""
    loop = 1 + g1 * r
    return (4 / 3) * g1 * loop ** 3 / abs(g3 - 2 * g2 ** 2 * r / loop)


def static_loop_iip3(g1, terms, r):
    """EMF amplitude squared at IIP3 of i = g1 u + sum c_mn u^m vs^n with u = x - R i, vs = R i.

    Series inversion i = b1 x + b2 x^2 + b3 x^3 of the static loop, so IIP3 is (4/3) |b1 / b3|.
    """
    c = {power: terms.get(power, 0.0) for power in [(2, 0), (1, 1), (0, 2), (3, 0), (2, 1),
                                                    (1, 2), (0, 3)]}
    loop = 1 + g1 * r
    u, vs = 1 / loop, g1 * r / loop
    second = (c[2, 0] * u ** 2 + c[1, 1] * u * vs + c[0, 2] * vs ** 2) / loop
    third = (r * second * (-2 * c[2, 0] * u + c[1, 1] * (u - vs) + 2 * c[0, 2] * vs)
             + c[3, 0] * u ** 3 + c[2, 1] * u ** 2 * vs + c[1, 2] * u * vs ** 2
             + c[0, 3] * vs ** 3) / loop
    return (4 / 3) * abs(g1 / loop / third)


# Input match

def test_matched_loop_s11_below_40_db():
    print(f"g1 {MATCHED_G1 * 1e3:.1f} mS, LS 0.5 nH, Cgs 200 fF, LG {MATCHED_LG.henry * 1e9:.3f} nH")
    lna, mode = matched()
    assert model.db(model.s11(lna, mode)) < -40


@pytest.mark.parametrize("scale, extra_lg", [(2.0, 0.0), (0.5, 0.0), (1.0, 1e-9)])
def test_detuned_loop_s11(scale, extra_lg):
    print(f"g1 times {scale}, LG {extra_lg * 1e9:.0f} nH more")
    lg = model.Inductor(MATCHED_LG.henry + extra_lg, 0.0)
    lna, mode = matched(g1=scale * MATCHED_G1, lg=lg)
    impedance = scale * 50 + 1j * OMEGA * extra_lg
    expected = (impedance - 50) / (impedance + 50)
    assert model.s11(lna, mode) == pytest.approx(expected, abs=1e-6)
    assert model.db(model.s11(lna, mode)) > -20


def test_input_network_thevenin():
    print("bias network of 50 ohm shunt and 50 ohm series, R2 of 2 ohm in series with LG")
    bias = model.PiNetwork(shunt_in=1 / 50, series=1 / 50, shunt_out=0.0)
    lna, mode = matched(bias=bias, r2=2.0)
    ratio, impedance = model.gate_thevenin(lna, model.CENTRE)
    lg = 1j * OMEGA * MATCHED_LG.henry
    assert ratio == pytest.approx(50 / (102 + lg), rel=1e-12)
    assert impedance == pytest.approx(50 + 50 * (52 + lg) / (102 + lg), rel=1e-12)

    # Gate impedance of 50 ohm plus the Cgs and LS reactances, then the pi, LG and R2
    gate = 50 + 1j * OMEGA * LS.henry + 1 / (1j * OMEGA * CGS)
    expected = 1 / (1 / (gate + 50) + 1 / 50) + lg + 2
    assert model.input_impedance(lna, gate, model.CENTRE) == pytest.approx(expected, rel=1e-12)
    s11 = (expected - 50) / (expected + 50)
    assert model.s11(lna, mode) == pytest.approx(s11, abs=1e-9)


# Gain

# LD resonated by the drain capacitance, 200 ohm of match shunt beside the 50 ohm load
DRAIN_CAPACITANCE = 1 / (OMEGA ** 2 * LD.henry)
LOADED = model.PiNetwork(shunt_in=1 / 200, series=1e6, shunt_out=0.0)


@pytest.mark.parametrize("g1, r", [(0.04, 0.0), (0.08, 0.0), (0.04, 10.0)])
def test_s21_of_resistive_load(g1, r):
    print(f"g1 {g1 * 1e3:.0f} mS into 40 ohm, {r:.0f} ohm of degeneration")
    ls = model.Inductor(0.0, r) if r else NO_DEGENERATION
    lna, mode = circuit(g1, ls=ls, drain_capacitance=DRAIN_CAPACITANCE, match=LOADED)
    expected = -2 * g1 * 40 / (1 + g1 * r)
    s21 = model.s21(lna, mode)
    assert model.db(s21) == pytest.approx(model.db(expected), abs=0.05)
    assert s21 == pytest.approx(expected, rel=1e-3)


def test_doubled_g1_adds_6_db():
    print("S21 with g1 doubled")
    gains = [model.db(model.s21(*circuit(g1, drain_capacitance=DRAIN_CAPACITANCE, match=LOADED)))
             for g1 in (0.03, 0.06)]
    assert gains[1] - gains[0] == pytest.approx(20 * math.log10(2), abs=0.01)


# Linearity

@pytest.mark.parametrize("g1, g3", [(0.05, -0.5), (0.05, 0.5), (0.1, -0.5), (0.02, -2.0)])
def test_cubic_device_textbook_iip3(g1, g3):
    print(f"g1 {g1} A/V, g3 {g3} A/V^3, no degeneration")
    lna, mode = circuit(g1, g3=g3)
    expected = dbm((4 / 3) * abs(g1 / g3))
    assert model.iip3_dbm(lna, mode) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("g1, g2, g3", [(0.05, 0.2, 0.3), (0.05, 0.2, -0.3), (0.1, 0.2, 0.3),
                                        (0.05, 0.0, -0.3)])
def test_resistive_degeneration_textbook_iip3(g1, g2, g3):
    print(f"g1 {g1}, g2 {g2}, g3 {g3}, 10 ohm of degeneration")
    lna, mode = circuit(g1, g2=g2, g3=g3, ls=model.Inductor(0.0, 10.0))
    expected = dbm(textbook_iip3(g1, g2, g3, 10.0))
    assert model.iip3_dbm(lna, mode) == pytest.approx(expected, abs=0.01)


def test_textbook_cases_differ():
    print("sign of g3 and doubled g1 against 0.05 A/V, 0.2 A/V^2, 0.3 A/V^3")
    reference = dbm(textbook_iip3(0.05, 0.2, 0.3, 10.0))
    assert abs(dbm(textbook_iip3(0.05, 0.2, -0.3, 10.0)) - reference) > 3
    assert abs(dbm(textbook_iip3(0.1, 0.2, 0.3, 10.0)) - reference) > 3


# Source-node terms with g2 0.2 A/V^2 and g3 0.3 A/V^3, each term in both signs
SOURCE_TERMS = [{}, {(0, 2): 0.0}, {(0, 2): 0.5}, {(0, 2): -0.5}, {(1, 1): 0.3}, {(1, 1): -0.3},
                {(2, 1): 0.4}, {(2, 1): -0.4}, {(1, 2): 0.5}, {(1, 2): -0.5}, {(0, 3): 0.8},
                {(0, 3): -0.8},
                {(1, 1): 0.3, (0, 2): -0.4, (2, 1): 0.2, (1, 2): -0.3, (0, 3): 0.5}]


def with_device(terms, g2=0.2, g3=0.3):
    return {(2, 0): g2, (3, 0): g3, **terms}


@pytest.mark.parametrize("terms", SOURCE_TERMS)
def test_source_terms_iip3(terms):
    print(f"10 ohm of degeneration, source terms {terms}")
    lna, mode = circuit(0.05, g2=0.2, g3=0.3, ls=model.Inductor(0.0, 10.0), source_terms=terms)
    expected = dbm(static_loop_iip3(0.05, with_device(terms), 10.0))
    assert model.iip3_dbm(lna, mode) == pytest.approx(expected, abs=0.01)


def test_source_term_sign_matters():
    print("hand IIP3 of each source term against its negative")
    for terms in SOURCE_TERMS[2:-1:2]:
        negative = {power: -value for power, value in terms.items()}
        difference = (dbm(static_loop_iip3(0.05, with_device(terms), 10.0))
                      - dbm(static_loop_iip3(0.05, with_device(negative), 10.0)))
        assert abs(difference) > 1, terms


def test_zero_source_terms_give_textbook_iip3():
    print("series inversion without source terms")
    assert static_loop_iip3(0.05, with_device({}), 10.0) == pytest.approx(
        textbook_iip3(0.05, 0.2, 0.3, 10.0), rel=1e-12)


def test_inductive_degeneration_volterra():
    print("LS of 1 nH and 2 ohm, second-order products at the tone spacing and 4.88 GHz")
    g1, g2, g3 = 0.05, 0.2, 0.3
    ls = model.Inductor(1e-9, 2.0)
    lna, mode = circuit(g1, g2=g2, g3=g3, ls=ls)

    # Volterra result of a degenerated stage with Z H = Z / (1 + g1 Z), the second-order
    # term being (2/3) g2^2 (2 Z H at the spacing + Z H at twice the carrier)
    def closed(frequency):
        z = ls.impedance(frequency)
        return z / (1 + g1 * z)

    epsilon = (2 / 3) * g2 ** 2 * (2 * closed(model.TONE_SPACING) + closed(2 * model.CENTRE))
    loop = abs(1 + g1 * ls.impedance(model.CENTRE))
    expected = dbm((4 / 3) * g1 * loop ** 3 / abs(g3 - epsilon))
    assert model.iip3_dbm(lna, mode) == pytest.approx(expected, abs=0.02)


# Cubic drain conductance beside a cubic device, drain loaded by 40 ohm, cancelling
# where g3 equals (g1 R)^3 times the drain term
@pytest.mark.parametrize("g3, drain_g3", [(0.0, 0.01), (0.0, -0.01), (0.4, 0.02), (0.4, -0.02)])
def test_drain_conductance_iip3(g3, drain_g3):
    print(f"g1 0.05 A/V, g3 {g3} A/V^3, drain term {drain_g3} A/V^3 into 40 ohm")
    g1 = 0.05
    lna, mode = circuit(g1, g3=g3, drain_capacitance=DRAIN_CAPACITANCE, match=LOADED)
    mode.drain_terms = {(0, 0, 3): drain_g3}
    expected = dbm((4 / 3) * g1 / abs(g3 - (g1 * 40) ** 3 * drain_g3))
    assert model.iip3_dbm(lna, mode) == pytest.approx(expected, abs=0.01)


def test_drain_conductance_can_cancel_the_device():
    print("drain term equal to g3 over (g1 R)^3")
    lna, mode = circuit(0.05, g3=0.4, drain_capacitance=DRAIN_CAPACITANCE, match=LOADED)
    alone = model.iip3_dbm(lna, mode)
    mode.drain_terms = {(0, 0, 3): 0.4 / 8}
    assert model.iip3_dbm(lna, mode) > alone + 60


def test_linear_device_raises():
    print("no second or third order terms")
    lna, mode = circuit(0.05, ls=model.Inductor(0.0, 10.0))
    with pytest.raises(ValueError):
        model.iip3_dbm(lna, mode)


# Noise

@pytest.mark.parametrize("kelvin", [290.0, 358.15])
def test_noiseless_network_reads_0_db(kelvin):
    print(f"lossless matched loop at {kelvin} K, gamma 0")
    lna, mode = matched(kelvin=kelvin, drain_capacitance=DRAIN_CAPACITANCE)
    assert model.noise_factor(lna, mode) == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("kelvin", [290.0, 358.15])
@pytest.mark.parametrize("where", ["lg", "r2", "ls"])
def test_loop_loss(where, kelvin):
    print(f"5 ohm in {where} at {kelvin} K, straight gate drive")
    settings = {"lg": {"lg": model.Inductor(2e-9, 5.0)}, "r2": {"r2": 5.0},
                "ls": {"ls": model.Inductor(0.0, 5.0)}}[where]
    lna, mode = circuit(0.04, kelvin=kelvin, **settings)
    assert model.noise_factor(lna, mode) == pytest.approx(1 + 5 / 50 * kelvin / 290, rel=1e-6)


def test_drain_noise_hand_value():
    print("gamma 1.2, g1 40 mS, straight gate drive")
    lna, mode = circuit(0.04, gamma=1.2)
    assert model.noise_factor(lna, mode) == pytest.approx(1 + 1.2 / (0.04 * 50), rel=1e-6)


def test_dumped_units_add_no_output_noise():
    print("half the units dumped, gamma 1.2")
    lna, mode = circuit(0.04, gamma=1.2, output_fraction=0.5, transfer=0.5)
    assert model.noise_factor(lna, mode) == pytest.approx(1 + 1.2 / (0.5 * 0.04 * 50), rel=1e-6)


def test_doubled_gamma_doubles_drain_part():
    print("matched loop, gamma 0, 1 and 2")
    factors = [model.noise_factor(*matched(gamma=gamma)) for gamma in (0.0, 1.0, 2.0)]
    drain = [factor - factors[0] for factor in factors[1:]]
    assert drain[0] > 0.01
    assert drain[1] == pytest.approx(2 * drain[0], rel=1e-9)


def test_drain_network_loss():
    print("LD with Q of 10 and a 200 ohm match shunt, load noise left out")
    ld = model.Inductor(6e-9, OMEGA * 6e-9 / 10)
    lna, mode = circuit(0.04, ld=ld, drain_capacitance=DRAIN_CAPACITANCE, match=LOADED)
    tank = (1 / (1j * OMEGA * ld.henry + ld.ohms)).real
    expected = 1 + (tank + 1 / 200) / (0.04 ** 2 * 50)
    assert model.noise_factor(lna, mode) == pytest.approx(expected, rel=1e-6)


# Model bench figures

MODEL_S21 = {"hgfp": 12.0, "fp35": 11.0, "fp30": 9.8, "fp25": 8.4, "lgfp": 6.0,
             "mgmp": 11.0, "mp25": 9.5, "lgmp": 8.0, "lglp": 9.0}


def transistor_s21():
    """S21 of the first form of every mode."""
    return {"110110": 12.1, "111110": 11.2, "111111": 10.0, "111100": 8.6, "100100": 6.2,
            "110000": 11.4, "111000": 9.9, "100000": 8.0, "000000": 9.3}


def model_figures():
    figures = {f"model_s21_{mode}_db": value for mode, value in MODEL_S21.items()}
    figures["model_iip3_lgfp_dbm"] = 1.5
    return figures


def test_bench_compares_first_forms():
    print("transistor S21 of each mode's first form")
    transistor = transistor_s21()
    compared, steps = model_bench.comparison(model_figures(), transistor)

    assert set(compared) == ({f"tran_s21_{mode}_db" for mode in MODEL_S21}
                             | {f"model_step_{mode}_db" for mode in MODEL_S21 if mode != "hgfp"}
                             | {"iip3_lgfp_dbm", "s21_error_db"})
    for mode, forms in model_bench.MODES.items():
        assert compared[f"tran_s21_{mode}_db"] == transistor[forms[0]]
    assert compared["iip3_lgfp_dbm"] == 1.5
    assert compared["s21_error_db"] == pytest.approx(0.1)
    assert compared["model_step_fp35_db"] == pytest.approx(-1.0)
    assert compared["model_step_mgmp_db"] == pytest.approx(-1.0)
    assert compared["model_step_lgfp_db"] == pytest.approx(-6.0)

    # One step error a mode, from its first form
    assert set(steps) == set(MODEL_S21) - {"hgfp"}
    for mode, forms in model_bench.MODES.items():
        if mode == "hgfp":
            continue
        model_step = MODEL_S21[mode] - MODEL_S21["hgfp"]
        assert steps[mode] == pytest.approx(abs(transistor[forms[0]] - 12.1 - model_step))
    assert steps["fp35"] == pytest.approx(0.1)
    assert steps["fp30"] == pytest.approx(0.1)
    assert steps["mgmp"] == pytest.approx(0.3)
    assert steps["lglp"] == pytest.approx(0.2)
    assert steps["lgfp"] == pytest.approx(0.1)


def test_bench_ignores_other_forms():
    print("transistor S21 with a low second form of MG-MP and LG-LP")
    transistor = transistor_s21()
    expected = model_bench.comparison(model_figures(), transistor)
    transistor.update({"000110": 9.0, "011011": 7.0})
    assert model_bench.comparison(model_figures(), transistor) == expected


def test_bench_refuses_missing_form():
    print("transistor S21 without MP25's first form")
    transistor = transistor_s21()
    del transistor["111000"]
    with pytest.raises(KeyError):
        model_bench.comparison(model_figures(), transistor)


# Codes of the decks

DECKS = [model_bench.DECK, model_bench.LNA_DECK]


@pytest.mark.parametrize("deck", DECKS, ids=lambda deck: deck.name)
def test_deck_runs_first_form_of_every_mode(deck):
    print(f"code loop of {deck.name} against lna.modes")
    model_bench.check_deck_codes(deck.read_text(), deck.name)


LOOP = "foreach code 110110 111110 111111 111100 100100 110000 111000 100000 000000"


@pytest.mark.parametrize("deck", DECKS, ids=lambda deck: deck.name)
@pytest.mark.parametrize("old, new", [(" 111000 ", " "), (" 111000 ", " 111000 111000 "),
                                      (" 111111 ", " 111011 "), (" 111000 ", " 1110x0 "),
                                      (" 110000 111000 ", " 111000 110000 "),
                                      (" 000000", " 000000 011011"),
                                      ("foreach code 110110", "foreach codes 110110"),
                                      (LOOP, LOOP + "\n  echo\nend\n" + LOOP)],
                         ids=["dropped", "repeated", "swapped", "garbled", "reordered",
                              "other form", "no loop", "two loops"])
def test_deck_with_wrong_codes_raises(deck, old, new):
    print(f"{deck.name} with {old.strip()!r} as {new.strip()!r}")
    text = deck.read_text()
    assert old in text
    with pytest.raises(ValueError):
        model_bench.check_deck_codes(text.replace(old, new, 1), deck.name)
