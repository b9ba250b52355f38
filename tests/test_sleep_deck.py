"""Sleep deck: its stimulus and its generator."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "analysis"))

import sleep_deck as sd  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def test_generated_deck_is_current():
    print("comparing benches/sleep.sp with its generator")
    assert (ROOT / "benches" / "sleep.sp").read_text() == sd.deck()


def test_writes_store_the_inverse_of_the_checkerboard():
    for _, word, data in sd.WRITES:
        assert data == sd.word_value(word, False) ^ 0xFF


def test_corner_words_get_both_values():
    words = {word for _, word, _ in sd.WRITES}
    assert words == {0, 1, 30, 31}
    assert {data for _, _, data in sd.WRITES} == {0x00, 0xFF}


def test_each_read_after_wake_up_changes_every_q():
    written = {word: data for _, word, data in sd.WRITES}
    values = [written[sd.READ_BEFORE[-1][1]]] + [written[w] for _, w in sd.READS_AFTER]
    for before, after in zip(values, values[1:]):
        assert before ^ after == 0xFF


def test_sleep_rises_between_idle_edges_and_after_the_awake_window():
    assert sd.T_AWAKE[1] < sd.T_SLEEP_RISE
    assert not any(abs(e - sd.T_SLEEP_RISE) < 10 for e in sd.IDLE)
    assert sd.T_SLEEP_RISE < sd.T_SLEEP[0] < sd.T_SLEEP[1] < sd.T_SLEEP_FALL


def test_two_idle_edges_follow_the_wake_up_time():
    wake_end = sd.T_SLEEP_FALL + 200
    first_read = sd.READS_AFTER[0][0]
    assert len([e for e in sd.IDLE if wake_end <= e < first_read]) >= 2


def test_pins_change_only_after_clk_falls():
    cyc = sd.cycles()
    for levels in ([c[1] for c in cyc], [c[2] for c in cyc]):
        text = sd.pin_pwl(cyc, levels, start=0)
        times = [float(tok[:-1]) for tok in text.split()[0::2]]
        for t in times[1:]:
            before_first_edge = t in (sd.T_START, sd.T_START + sd.TE)
            assert before_first_edge or any(abs(t - (e + sd.TCHG)) < 0.2 for e, *_ in cyc)


def test_en_and_we_start_idle_and_keep_the_set_up_of_the_first_edge():
    cyc = sd.cycles()
    assert cyc[0][1] == 1 and cyc[0][2] == 1
    for levels in ([c[1] for c in cyc], [c[2] for c in cyc]):
        pts = sd.pin_pwl(cyc, levels, start=0).split()
        assert pts[:2] == ["0n", "0"]
    # the 0.9 V column's set-up, 7.5 ns, from the change to the first edge
    assert cyc[0][0] - (sd.T_START + sd.TE) >= 7.5
