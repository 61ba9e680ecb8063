[[spec]]
name = "offset_sigma"
corners = ["tt_27c", "ss_n40c", "ff_85c"]
