# ----------------------------------------------------------------------------
# flow_reports.py   small ORFS report trees for the flow figure tests
# ----------------------------------------------------------------------------
import json

FINISH_REPORT = """
==========================================================================
finish report_worst_slack
--------------------------------------------------------------------------
worst slack max {setup:.2f}

==========================================================================
finish report_power
--------------------------------------------------------------------------
{power_sections}
==========================================================================
finish report_design_area
--------------------------------------------------------------------------
"""

POWER_SECTION = """Corner: {corner}
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.00e-05   2.00e-06   1.00e-08   1.20e-05  10.0%
----------------------------------------------------------------
Total                  {internal:.2e}   {switching:.2e}   1.00e-07   {total:.2e} 100.0%
                          70.0%      29.9%       0.1%
"""

ITEM = "<item><category>'M1.b'</category><cell>sar_ctrl</cell><values><value>edge-pair: (0,0;1,0)/(0,1;1,1)</value></values></item>"


def write_tree(work, setup=7.5, hold=0.12, powers=None, route_drc=0, antenna_nets=0,
               max_slew=0, drc_items=0, drop_metric=None, drop_file=None, garble_power=False):
    powers = {"slow": 130e-6, "fast": 197e-6} if powers is None else powers
    logs = work / "logs" / "ihp-sg13g2" / "sar_ctrl" / "base"
    reports = work / "reports" / "ihp-sg13g2" / "sar_ctrl" / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)

    final = {
        "finish__timing__setup__ws": setup,
        "finish__timing__hold__ws": hold,
        "finish__timing__drv__max_slew": max_slew,
        "finish__timing__drv__max_cap": 0,
        "finish__timing__drv__max_fanout": 0,
        "finish__power__total": 1.0,
    }
    route = {
        "detailedroute__route__drc_errors": route_drc,
        "detailedroute__antenna__violating__nets": antenna_nets,
        "detailedroute__antenna__violating__pins": 0,
    }
    for metrics in (final, route):
        metrics.pop(drop_metric, None)
    (logs / "6_report.json").write_text(json.dumps(final))
    (logs / "5_2_route.json").write_text(json.dumps(route))

    sections = "".join(
        POWER_SECTION.format(corner=corner, internal=0.7 * total, switching=0.299 * total, total=total)
        for corner, total in powers.items())
    if garble_power:
        sections = sections.replace(" 100.0%", "x 100.0%", 1)
    (reports / "6_finish.rpt").write_text(FINISH_REPORT.format(setup=setup, power_sections=sections))

    items = "".join(ITEM for _ in range(drc_items))
    (reports / "6_drc_flow.lyrdb").write_text(
        "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database><description>DRC</description>"
        f"<categories><category><name>'M1.b'</name></category></categories><cells/><items>{items}</items>"
        "</report-database>\n")

    if drop_file is not None:
        (work / drop_file).unlink()
    return work
