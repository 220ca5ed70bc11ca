# Template probe

Written by kadelo/probe.py (make probe) on the kit's DRC deck. Each row draws the probe cell with one template number moved just past the kit rule that sets it and runs the kit's KLayout DRC (run_drc.py with --no_density).

| Probe | Change | Rules expected | Rules that fired (count) | Result |
| --- | --- | --- | --- | --- |
| base | the probe cell as the template draws it | none | none | clean |
| tie_reach_limit | a 25-site tap, its middle bars 6.00 um from a contact | none | none | clean |
| bottom_bar_up | ptap bottom bar 0.025 up | pSD.j | pSD.j (1) | fires |
| nmos_row_down | NMOS row 0.025 lower | pSD.j | pSD.j (1) | fires |
| nmos_row_up | NMOS row 0.005 higher | Cnt.e Gat.d | Cnt.e (1), Gat.d (1) | fires |
| nmos_pads_down | NMOS gate pads 0.005 down | Cnt.e Gat.d | Cnt.e (1), Gat.d (1) | fires |
| nmos_pads_up | NMOS gate pads 0.005 up | Cnt.e Gat.d | Cnt.e (1), Gat.d (1) | fires |
| ptap_middle_down | ptap middle bar 0.005 down | Cnt.e Gat.d | Cnt.e (1), Gat.d (1) | fires |
| ptap_middle_up | ptap middle bar 0.005 up | NW.f | NW.f (1) | fires |
| nwell_down | NWell lower edge 0.005 down | NW.f | NW.f (1) | fires |
| nwell_up | NWell lower edge 0.005 up | NW.e | NW.e (1) | fires |
| ntap_middle_down | ntap middle bar 0.005 down | NW.e | NW.e (1) | fires |
| ntap_middle_up | ntap middle bar 0.005 up | Cnt.e Gat.d | Cnt.e (1), Gat.d (1) | fires |
| pmos_pads_down | PMOS gate pads 0.005 down | Cnt.e Gat.d | Cnt.e (1), Gat.d (1) | fires |
| pmos_pads_up | PMOS gate pads 0.005 up | Cnt.e Gat.d | Cnt.e (1), Gat.d (1) | fires |
| pmos_row_down | PMOS row 0.005 lower | Cnt.e Gat.d | Cnt.e (1), Gat.d (1) | fires |
| pmos_row_up | PMOS row 0.015 higher | pSD.i | pSD.i (1) | fires |
| pmos_psd_top_up | PMOS pSD top 0.015 up | pSD.d1 | pSD.d1 (1) | fires |
| pmos_psd_top_down | PMOS pSD top 0.015 down | pSD.i | pSD.i (1) | fires |
| pmos_psd_bottom_up | PMOS pSD bottom 0.045 up | pSD.i | pSD.i (1) | fires |
| pmos_psd_bottom_down | PMOS pSD bottom 0.075 down | pSD.d1 | pSD.d1 (1) | fires |
| pmos_psd_inset_less | PMOS pSD 0.005 nearer the ntap posts | pSD.d1 | pSD.d1 (2) | fires |
| pmos_psd_inset_more | PMOS pSD 0.005 further from the ntap posts | pSD.c | pSD.c (1) | fires |
| top_bar_down | ntap top bar 0.015 down | pSD.d1 | pSD.d1 (1) | fires |
| nwell_top_down | NWell upper edge 0.005 down | NW.e | NW.e (1) | fires |
| nwell_sides_in | NWell sides 0.005 in | NW.e | NW.e (2) | fires |
| post_narrower | posts 0.01 narrower | Cnt.c | Cnt.c (48), pSD.c (1) | fires |
| ptap_psd_less | ptap pSD 0.005 tighter | pSD.c1 | pSD.c1 (8) | fires |
| activ_to_post | devices 0.005 nearer the left post | Act.b pSD.d | Act.b (2), pSD.c (1), pSD.d (1) | fires |
| one_site_ring | a one-site cell drawn as a ring, not solid | Act.b | Act.b (2), pSD.b (1), pSD.l (1) | fires |
| tie_reach_past | a 26-site tap, its middle bars 6.24 um from a contact | LU.d LU.d1 | LU.d (1), LU.d1 (1) | fires |

31 of 31 probes as expected.
