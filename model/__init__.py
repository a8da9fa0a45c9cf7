# serldo error-budget model
