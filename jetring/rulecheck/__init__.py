# ----------------------------------------------------------------------------
# rulecheck   rule table recomputed with the kit's DRC decks
# ----------------------------------------------------------------------------

TOP           = "jetring_rulecheck"
AT            = "at"
BELOW         = "below"


class RuleCheckError(RuntimeError):
    pass
