.include ../../golden/models.sp
