* stages, extracted by the project
