import pytest

from scabgr.stimulus import EDGE, HIGH, SCK_PERIOD, Wave, shift_word, word


def rising_edges(wave):
    return [time for (time, level), (_, before) in zip(wave.points[1:], wave.points) if level == HIGH and before == 0]


def test_word_fields():
    assert word(trim_ovr=1, trim_val=3) == 0x1C
    assert word(sel=3, su_off=1) == 0x83
    assert word(trim_val=-5) == 0b0101_1000
    assert word(sel=1) != word(sel=2)


def test_override_words_of_the_trim_search():
    # 04h + 8 (c mod 16), as the datasheet's step 6 lists them
    assert [word(trim_ovr=1, trim_val=code) for code in (-8, -1, 0, 7)] == [0x44, 0x7C, 0x04, 0x3C]
    assert word(sel=1) == 0x01


@pytest.mark.parametrize("fields", [{"sel": 4}, {"trim_val": 8}, {"trim_val": -9}, {"su_off": 2}])
def test_word_out_of_range(fields):
    with pytest.raises(ValueError):
        word(**fields)


def test_shift_word_msb_first_then_latch():
    sck, sdi, slatch = Wave(0), Wave(0), Wave(0)
    end = shift_word(sck, sdi, slatch, 10e-6, 0b1000_0001)
    edges = rising_edges(sck)
    assert len(edges) == 9
    assert end == pytest.approx(10e-6 + 9 * SCK_PERIOD)

    # SDI is high at the first and the eighth edge only
    def level_at(wave, time):
        level = wave.points[0][1]
        for point_time, point_level in wave.points:
            if point_time <= time:
                level = point_level
        return level

    bits = [level_at(sdi, edge + 1e-9) for edge in edges[:8]]
    assert bits == [HIGH, 0, 0, 0, 0, 0, 0, HIGH]
    assert level_at(slatch, edges[8] + 1e-9) == HIGH
    assert all(level_at(slatch, edge + 1e-9) == 0 for edge in edges[:8])


def changes(wave):
    return [time for (time, level), (_, before) in zip(wave.points[1:], wave.points) if level != before]


def test_data_moves_with_the_falling_clock():
    sck, sdi, slatch = Wave(0), Wave(0), Wave(0)
    shift_word(sck, sdi, slatch, 10e-6, 0b1010_0110)
    falling = [time for (time, level), (_, before) in zip(sck.points[1:], sck.points) if level == 0 and before == HIGH]
    for time in changes(sdi)[1:] + changes(slatch):
        assert any(abs(time - edge) < 1e-12 for edge in falling), time
    assert EDGE <= 1.5e-9


def test_wave_refuses_going_back():
    wave = Wave(0)
    wave.set(5e-6, 1)
    with pytest.raises(ValueError):
        wave.set(1e-6, 0)
