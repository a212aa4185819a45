# A corner table for tools/margin_account.py's refusals (tests/test_margin_account_tool.py):
# corner "nocap" has no cap_scale, "twice" is given twice, "neg" has a negative res_scale.
[[corner]]
name = "nocap"
params = { res_scale = 1.0 }

[[corner]]
name = "twice"
params = { res_scale = 1.0, cap_scale = 1.0 }

[[corner]]
name = "twice"
params = { res_scale = 1.2, cap_scale = 1.1 }

[[corner]]
name = "neg"
params = { res_scale = -1.0, cap_scale = 1.0 }
