from scaft import rules, template


def test_row_numbers_follow_the_rule_table():
    row = template.build()
    assert (row.height, row.site_width, row.gate_length, row.poly_pitch) == (3.78, 0.48, 0.45, 0.83)
    assert (row.nmos_bottom, row.nmos_top, row.pmos_bottom, row.pmos_top) == (0.27, 1.07, 1.91, 3.51)
    assert (row.implant_edge, row.nwell_top, row.psd_top, row.psd_side) == (1.49, 4.09, 3.91, 0.03)
    assert row.pin_tracks() == [0.42, 0.84, 1.26, 1.68, 2.1, 2.52, 2.94, 3.36]


def test_a_lower_contact_spacing_narrows_the_pitch(tmp_path):
    table = rules.TABLE.read_text().replace('name = "Cnt.f"\nkind = "min"\nvalue = 0.11', 'name = "Cnt.f"\nkind = "min"\nvalue = 0.1')
    path = tmp_path / "rules.toml"
    path.write_text(table)
    assert template.build(rules.Rules(path)).poly_pitch == 0.81
