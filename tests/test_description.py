"""The typed description refuses what the kit or the generator cannot build, naming the field."""
import pytest

from zalvo.description import Bank, Bitcell, Column, Device, DescriptionError, Periphery
from zalvo.tech import load_technology


def test_default_bank_is_valid():
    b = Bank()
    assert b.name == "zalvo_sram_16x16"
    assert b.addr_bits == 4


@pytest.mark.parametrize("words", [4, 7, 65, 128])
def test_words_outside_range(words):
    with pytest.raises(DescriptionError, match=r"bank\.words = .* outside 8-64"):
        Bank(words=words)


@pytest.mark.parametrize("words", [12, 24, 48])
def test_words_the_decoder_cannot_serve(words):
    with pytest.raises(DescriptionError, match=r"bank\.words = .*powers of two"):
        Bank(words=words)


@pytest.mark.parametrize("bits", [7, 33, 0])
def test_bits_outside_range(bits):
    with pytest.raises(DescriptionError, match=r"bank\.bits = .* outside 8-32"):
        Bank(bits=bits)


@pytest.mark.parametrize("words,bits", [(8, 8), (64, 32), (32, 8), (8, 32)])
def test_range_ends_accepted(words, bits):
    Bank(words=words, bits=bits, periphery=Periphery(write_groups=4))


def test_width_below_kit_minimum_names_field_and_range():
    tech = load_technology()
    with pytest.raises(DescriptionError) as e:
        Bank(cell=Bitcell(pd=Device("n", 0.2, 1.0)))
    msg = str(e.value)
    assert "bitcell.pd.w = 0.2" in msg and f"{tech.nmos.min_w}-{tech.nmos.max_w}" in msg


def test_length_below_kit_minimum():
    with pytest.raises(DescriptionError, match=r"bitcell\.pu\.l = 0.3 um is outside sg13_hv_pmos L range"):
        Bank(cell=Bitcell(pu=Device("p", 0.3, 0.3)))


def test_length_below_reliability_minimum():
    # 0.45 um is the kit's minimum but below the rated-Vgs length (docs/limits.md)
    with pytest.raises(DescriptionError, match=r"bitcell\.rbuf\.l = 0.45 um is below the reliability"):
        Bank(cell=Bitcell(rbuf=Device("n", 0.3, 0.45)))


def test_off_grid_size():
    with pytest.raises(DescriptionError, match="grid"):
        Bank(cell=Bitcell(pd=Device("n", 0.3021, 1.2)))


def test_periphery_sizes_checked():
    with pytest.raises(DescriptionError, match=r"periphery\.wl_driver_n\.w"):
        Bank(periphery=Periphery(wl_driver_n=Device("n", 20.0, 0.6)))


def test_write_groups_must_divide_bits():
    with pytest.raises(DescriptionError, match=r"periphery\.write_groups = 3 must divide bits = 16"):
        Bank(periphery=Periphery(write_groups=3))


def test_column_must_match_bank():
    with pytest.raises(DescriptionError, match=r"column\.words = 8 differs"):
        Bank(words=16, column=Column(words=8))
