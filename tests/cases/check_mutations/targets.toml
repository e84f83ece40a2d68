# ==============================================================================
# targets.toml    check-limit cases each deliberate test bug must fail
# ==============================================================================

# Each entry names a patch beside this file and the test cases that must fail once
# the patch is applied to a copy of the package. Every case named here passes on
# the package as it stands. An entry with a miss is a change no case catches yet,
# kept as an expected failure.

[[mutation]]
patch = "port_label_any_piece.patch"
cases = [
    "tests/test_check_rules.py::test_body_label_on_a_piece_off_the_substrate_is_an_open",
    "tests/test_check_rules.py::test_two_pieces_pass_only_when_both_tap_the_substrate[tap-off]",
    "tests/test_check_rules.py::test_two_pieces_pass_only_when_both_tap_the_substrate[off-tap]",
]

[[mutation]]
patch = "centroid_y_ignored.patch"
cases = [
    "tests/test_check_measures.py::test_centroids_apart_in_y_only[first-0.006-True]",
    "tests/test_check_measures.py::test_centroids_apart_in_y_only[first--0.006-True]",
    "tests/test_check_measures.py::test_centroids_apart_in_y_only[second-0.006-True]",
    "tests/test_check_measures.py::test_centroids_apart_in_y_only[second--0.006-True]",
    "tests/test_check_passives.py::test_group_moved_in_y_only[0.006-True-ta]",
    "tests/test_check_passives.py::test_group_moved_in_y_only[-0.006-True-tb]",
    "tests/test_check_passives.py::test_generated_group_six_nm_off_centre_in_y_fails[6-ta]",
    "tests/test_check_passives.py::test_generated_group_six_nm_off_centre_in_y_fails[-6-tb]",
]

[[mutation]]
patch = "dummy_w_dropped.patch"
cases = [
    "tests/test_check_rules.py::test_dummy_size_at_the_limit[0.006-True-left-w-W]",
    "tests/test_check_rules.py::test_dummy_size_at_the_limit[-0.006-True-left-w-W]",
    "tests/test_check_rules.py::test_dummy_size_at_the_limit[0.006-True-right-w-W]",
    "tests/test_check_rules.py::test_dummy_size_at_the_limit[-0.006-True-right-w-W]",
]

[[mutation]]
patch = "dummy_pitch_dropped.patch"
cases = [
    "tests/test_check_rules.py::test_dummy_pitch_at_the_limit[0.006-True-left]",
    "tests/test_check_rules.py::test_dummy_pitch_at_the_limit[-0.006-True-left]",
    "tests/test_check_rules.py::test_dummy_pitch_at_the_limit[0.006-True-right]",
    "tests/test_check_rules.py::test_dummy_pitch_at_the_limit[-0.006-True-right]",
]

[[mutation]]
patch = "dummy_l_50nm.patch"
cases = [
    "tests/test_check_rules.py::test_dummy_size_at_the_limit[0.006-True-left-l-L]",
    "tests/test_check_rules.py::test_dummy_size_at_the_limit[-0.006-True-right-l-L]",
    "tests/test_check_pair.py::test_case[left_dummy_6nm_longer]",
    "tests/test_check_pair.py::test_case[right_dummy_6nm_shorter]",
]

[[mutation]]
patch = "resistor_tied_dropped.patch"
cases = [
    "tests/test_check_passives.py::test_shorted_unit_between_active_units_fails[bdbbbbabbbbb]",
    "tests/test_check_passives.py::test_shorted_unit_between_active_units_fails[bbbbbabbbbdb]",
]

[[mutation]]
patch = "capacitor_ties_dropped.patch"
cases = [
    "tests/test_check_passives.py::test_active_unit_on_the_ring_fails[a_on_top_edge]",
    "tests/test_check_passives.py::test_active_unit_on_the_ring_fails[b_on_left_edge]",
    "tests/test_check_passives.py::test_tied_unit_inside_the_ring_fails[left_of_centre]",
    "tests/test_check_passives.py::test_tied_unit_inside_the_ring_fails[right_of_centre]",
]

[[mutation]]
patch = "mixed_group_as_series.patch"
cases = [
    "tests/test_check_passives.py::test_group_neither_series_nor_parallel_fails[parallel_then_series-unmarked]",
    "tests/test_check_passives.py::test_group_neither_series_nor_parallel_fails[parallel_then_series-series]",
    "tests/test_check_passives.py::test_group_neither_series_nor_parallel_fails[series_then_parallel-unmarked]",
    "tests/test_check_passives.py::test_group_neither_series_nor_parallel_fails[series_then_parallel-series]",
]

[[mutation]]
patch = "connect_count_dropped.patch"
cases = [
    "tests/test_check_passives.py::test_connect_marker_naming_another_group_count_fails[three_words_two_groups]",
    "tests/test_check_passives.py::test_connect_marker_naming_another_group_count_fails[two_words_three_groups]",
]

[[mutation]]
patch = "switch_size_50nm.patch"
cases = [
    "tests/test_check_measures.py::test_switch_size_at_the_limit[0.006-True-W-0]",
    "tests/test_check_measures.py::test_switch_size_at_the_limit[-0.006-True-W-3]",
    "tests/test_check_measures.py::test_switch_size_at_the_limit[0.006-True-L-3]",
    "tests/test_check_measures.py::test_switch_size_at_the_limit[-0.006-True-L-0]",
]

[[mutation]]
patch = "five_switches_pass.patch"
cases = [
    "tests/test_check_measures.py::test_marked_quad_with_a_fifth_switch_is_a_finding[in_p]",
    "tests/test_check_measures.py::test_marked_quad_with_a_fifth_switch_is_a_finding[in_n]",
]

[[mutation]]
patch = "resistor_centroid_4nm5.patch"
cases = [
    "tests/test_check_passives.py::test_group_at_the_centroid_limit[0.01-True-a]",
    "tests/test_check_passives.py::test_group_at_the_centroid_limit[-0.01-True-b]",
    "tests/test_check_passives.py::test_single_units_at_the_centroid_limit_past_half_a_pitch[0.01-True-ab]",
    "tests/test_check_passives.py::test_single_units_at_the_centroid_limit_past_half_a_pitch[0.01-True-ba]",
]
