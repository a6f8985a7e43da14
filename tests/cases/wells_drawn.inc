* Written for tests/test_wells.py: drawn wells in the form of the own extraction's include
.param vw_area = 829.209 vw_perimeter = 125.76 vw_reverse = 0.22
.param vy_area = 154.304 vy_perimeter = 63.7 vy_reverse = 0.42
.param dnwell_area = 1294.35 dnwell_perimeter = 148.48 dnwell_reverse = 0.88
