* ----------------------------------------------------------------------------
* missing.sp   no cap_load at all, so the bench cannot run
* ----------------------------------------------------------------------------
