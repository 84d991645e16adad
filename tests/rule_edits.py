"""Rule tables with edited values"""

from gusset import rules as rule_table

RULES = rule_table.load()


def with_values(**values):
    """The rule table with some values replaced; keys use _ for the dot."""
    entries = {name: RULES.entry(name) for name in RULES.names()}
    for key, value in values.items():
        name = key.replace("_", ".")
        entries[name] = {**entries[name], "value": value}
    return rule_table.Rules(RULES.path, entries)
