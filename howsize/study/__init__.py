"""Sizer family and crossing studies"""


class StudyError(Exception):
    pass
